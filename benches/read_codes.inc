* areto code reading: every VALID pulse of the run and the code it carries
* Follows the deck's own .control with the tran run. Leaves valid_times, codes and pulses.
.control
let half = v(vdd)[0] / 2
let valid_times = vector(20) * 0 - 1
let codes = vector(20) * 0 - 1
let pulses = 0

* The last rise bounds the loop, because a measure past it would fail and void the run.
let last_at = -1
meas tran last_at when v(valid)=$&half rise=last
if last_at < 0
  echo "no VALID pulse"
  quit 1
end
while pulses < 20
  let pulse = pulses + 1
  let valid_at = -1
  meas tran valid_at when v(valid)=$&half rise=$&pulse
  if valid_at < 0
    break
  end
  let sample_at = valid_at + 25n
  let code = 0
  let weight = 512
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let level = -1
    meas tran level find v(data$bit) at=$&sample_at
    if level < -0.1
      echo "no level on data$bit"
      quit 1
    end
    if level > half
      let code = code + weight
    end
    let weight = weight / 2
  end
  let valid_times[pulses] = valid_at
  let codes[pulses] = code
  let pulses = pulse
  echo "VALID $&pulses at $&valid_at s, code $&code"
  if valid_at > last_at - 1n
    break
  end
end
.endc
