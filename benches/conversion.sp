* areto conversion of up to four DC inputs, back to back
* The run folder holds header.inc and cells.inc (corner and leaf cells), inputs.inc (vin1 to vin4
* and the csparam conversions) and probes.inc (extra saved nodes, or nothing).
.include header.inc
.include cells.inc
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/phases.spice
.include $ROOT/spice/areto.spice
.include $ROOT/spice/sequencer_rtl.spice
.include inputs.inc
.param pd_release=85n pd_stop=1 pd_restart=2 clock_pulses=1e6 clock_restart=1
.include $ROOT/benches/fixture.inc

.include probes.inc
.control
save v(vdd) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
let stop = 1.85u + (conversions - 1) * 1u
tran 1n $&stop uic
rusage time
if $?write_raw
  write conversion.raw
end
.endc
.include $ROOT/benches/read_codes.inc
.control
if pulses < conversions
  echo "$&pulses VALID pulses for $&conversions conversions"
  quit 1
end
let index = 0
while index < conversions
  let number = index + 1
  let code = codes[index]
  echo "code $&number = $&code"
  let index = index + 1
end
.endc
.end
