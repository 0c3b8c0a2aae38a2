* core: sampler, two-capacitor DAC and integrator; the part that is drawn
.subckt core vinp vinn outp outn vcm vrefp vrefn ib
+ s_trk s_trk_b s_trke s_trke_b s_xf s_xf_b s_xfe s_xfe_b
+ d_pre d_pre_b d_t2v d_t2v_b d_b2v d_b2v_b d_sh d_sh_b d_in d_in_b d_x d_x_b d_b1v d_b1v_b
+ i_os i_os_b i_rst i_rst_b cm1 cm1_b cm2 cm2_b pd pd_b vdd vss

xsampler vinp vinn gp gn vcm s_trk s_trk_b s_trke s_trke_b s_xf s_xf_b s_xfe s_xfe_b vdd vss sampler

xdac gp gn vcm vrefp vrefn d_pre d_pre_b d_t2v d_t2v_b d_b2v d_b2v_b d_sh d_sh_b
+ d_in d_in_b d_x d_x_b d_b1v d_b1v_b vdd vss dac

xintegrator gp gn outp outn vcm ib i_os i_os_b i_rst i_rst_b cm1 cm1_b cm2 cm2_b pd pd_b vdd vss integrator

* estimated wire loads of the VG routes, dropped once drawn
Cwire_gp gp vss 40f
Cwire_gn gn vss 40f
.ends core
