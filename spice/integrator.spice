* Areto integrator: OTA, SC CMFB and the feedback network

.subckt integrator gp gn outp outn vcm ib i_os i_os_b i_rst i_rst_b cm1 cm1_b cm2 cm2_b pd pd_b vdd vss

* amplifier and common-mode loop
* sp faces gp and drives the input that pulls outp down, so charge into gp lowers outp.
xota sn sp outp outn vcmfb vcm ib pd pd_b vdd vss ota
xcmfb outp outn vcm vcmfb cm1 cm1_b cm2 cm2_b vdd vss cmfb
* vcmfb sees only capacitors and switches, so an operating point finds it through leakage.
* Decks give x<instance>.vcmfb a .nodeset or .ic at VCM, its refreshed level.

* Cf, offset storage and VG reset
* During reset each OTA input is tied to the output it pulls down and Cf stays in place.
* Shorting the outputs instead would open the differential loop and store nothing.
xfeedback gp gn sp sn outp outn vcm i_os i_os_b i_rst i_rst_b vdd vss feedback

.ends integrator
