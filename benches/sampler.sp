* sampler tracking resistance over the input range
.param rsource=50
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 10
Vin vin_src 0 dc {vcm} ac 1
Rin vin_src vinp {rsource}
Vinn vinn 0 {vcm}

* tracking, top plate on VCM
Vtrk s_trk 0 {vdd}
Vtrkb s_trk_b 0 0
Vtrke s_trke 0 {vdd}
Vtrkeb s_trke_b 0 0
Vxf s_xf 0 0
Vxfb s_xf_b 0 {vdd}
Vxfe s_xfe 0 0
Vxfeb s_xfe_b 0 {vdd}

* integrator input stands in for the VG
Cgp gp 0 2p
Cgn gn 0 2p
Rgp gp vcm 1meg
Rgn gn vcm 1meg

xsampler vinp vinn gp gn vcm s_trk s_trk_b s_trke s_trke_b s_xf s_xf_b s_xfe s_xfe_b vdd 0 sampler

.control
set num_threads=1
let worst = 0
let level = 0.30
while level < 0.805
  alter vin dc = $&level
  ac lin 1 10meg 10meg
  let z = v(vinp)/(-i(vin))
  let ron = real(z)
  echo "vin $&level V  ron $&ron ohm"
  if ron > worst
    let worst = ron
  end
  destroy all
  let level = level + 0.05
end
echo "ron_ohm = $&worst"
.endc
.end
