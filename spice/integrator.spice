* Areto integrator: OTA, SC CMFB, Cf, input offset storage and reset switches

.subckt integrator gp gn outp outn vcm ib i_os i_os_b i_rst i_rst_b cm1 cm1_b cm2 cm2_b pd pd_b vdd vss

* amplifier and common-mode loop
* sp faces gp and drives the input that pulls outp down, so charge into gp lowers outp.
xota sn sp outp outn vcmfb vcm ib pd pd_b vdd vss ota
xcmfb outp outn vcm vcmfb cm1 cm1_b cm2 cm2_b vdd vss cmfb
* vcmfb sees only capacitors and switches, so an operating point finds it through leakage.
* Decks give x<instance>.vcmfb a .nodeset or .ic at VCM, its refreshed level.

* integrating capacitors
* Cf is eight of the 750 fF units that make Cs, C1 and C2, so Cs/Cf and C2/Cf hold
* without the perimeter term. The top plate faces the VG.
xcfp0 gp outp cap_cmim w=22.3u l=22.3u m=1
xcfp1 gp outp cap_cmim w=22.3u l=22.3u m=1
xcfp2 gp outp cap_cmim w=22.3u l=22.3u m=1
xcfp3 gp outp cap_cmim w=22.3u l=22.3u m=1
xcfp4 gp outp cap_cmim w=22.3u l=22.3u m=1
xcfp5 gp outp cap_cmim w=22.3u l=22.3u m=1
xcfp6 gp outp cap_cmim w=22.3u l=22.3u m=1
xcfp7 gp outp cap_cmim w=22.3u l=22.3u m=1
xcfn0 gn outn cap_cmim w=22.3u l=22.3u m=1
xcfn1 gn outn cap_cmim w=22.3u l=22.3u m=1
xcfn2 gn outn cap_cmim w=22.3u l=22.3u m=1
xcfn3 gn outn cap_cmim w=22.3u l=22.3u m=1
xcfn4 gn outn cap_cmim w=22.3u l=22.3u m=1
xcfn5 gn outn cap_cmim w=22.3u l=22.3u m=1
xcfn6 gn outn cap_cmim w=22.3u l=22.3u m=1
xcfn7 gn outn cap_cmim w=22.3u l=22.3u m=1

* offset storage capacitors
xcsp sp gp cap_cmim w=44.72e-6 l=44.72e-6 m=1 $ 3 pF, 30 times the pair's gate, top plate on the OTA input
xcsn sn gn cap_cmim w=44.72e-6 l=44.72e-6 m=1

* offset storage, each OTA input to the output it pulls down
* We keep Cf in place and the outputs apart during reset. Shorting the outputs while the inputs
* follow them would open the differential loop and store nothing, so Cf ends up holding the offset.
xosnp sp i_os outp vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1 $ mid-rail TG, L = 0.3 um for the lower threshold at ss_cold
xospp sp i_os_b outp vdd sg13_lv_pmos w=8u l=0.3u ng=1 m=1
xosnn sn i_os outn vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1
xospn sn i_os_b outn vdd sg13_lv_pmos w=8u l=0.3u ng=1 m=1

* VG reset to VCM
xrsnp gp i_rst vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1 $ about 1 kOhm at ss_cold, 9 pF settle well inside the reset cycles
xrspp gp i_rst_b vcm vdd sg13_lv_pmos w=8u l=0.3u ng=1 m=1
xrsnn gn i_rst vcm vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1
xrspn gn i_rst_b vcm vdd sg13_lv_pmos w=8u l=0.3u ng=1 m=1

.ends integrator
