Areto sampler tracking resistance over the input range
.param rsource=50
.param rdrive=500
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10
Vin vin_src 0 dc {vcm} ac 1
Rin vin_src vinp {rsource}
Vinn vinn_src 0 {vcm}
Rinn vinn_src vinn {rsource}

* tracking, top plate on VCM, drives through about an inv_4's output resistance
Vtrk trk_src 0 {vdd}
Rtrk trk_src s_trk {rdrive}
Vtrkb trkb_src 0 0
Rtrkb trkb_src s_trk_b {rdrive}
Vtrke trke_src 0 {vdd}
Rtrke trke_src s_trke {rdrive}
Vtrkeb trkeb_src 0 0
Rtrkeb trkeb_src s_trke_b {rdrive}
Vxf xf_src 0 0
Rxf xf_src s_xf {rdrive}
Vxfb xfb_src 0 {vdd}
Rxfb xfb_src s_xf_b {rdrive}
Vxfe xfe_src 0 0
Rxfe xfe_src s_xfe {rdrive}
Vxfeb xfeb_src 0 {vdd}
Rxfeb xfeb_src s_xfe_b {rdrive}

* integrator input stands in for the VG
Cgp gp 0 2p
Cgn gn 0 2p
Rgp gp vcm 1meg
Rgn gn vcm 1meg

xsampler vinp vinn gp gn vcm s_trk s_trk_b s_trke s_trke_b s_xf s_xf_b s_xfe s_xfe_b vdd 0 sampler

.control
set num_threads=1

* track path at 10 MHz
* The real part of the impedance from VINP to VCM is the two switches in series with Cs. The
* imaginary part must show Cs, because with a switch off the real part is small and would pass.
let worst = 0
let level = 0.30
while level < 0.8125
  alter vin dc = $&level
  let ron = -1
  let cseen = -1
  ac lin 1 10meg 10meg
  let z = (v(vinp) - v(vcm)) / (-i(vin))
  let ron = real(z)
  let cseen = -1 / (2 * pi * 10e6 * imag(z))
  if (ron eq -1) or (cseen eq -1)
    echo "sampler: no impedance at $&level V, no figures"
    quit 1
  end
  if (cseen lt 4.5e-12) or (cseen gt 7.5e-12) or (ron le 0)
    echo "sampler: no tracking into Cs at $&level V, no figures"
    quit 1
  end
  echo "vin $&level V  ron $&ron ohm  cs $&cseen F"
  if ron > worst
    let worst = ron
  end
  destroy all
  let level = level + 0.025
end
echo "ron_ohm = $&worst"
.endc
.end
