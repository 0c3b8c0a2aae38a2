Areto feedback network alone: VG reset settling in one phase and reset injection

* supply and VCM, each through a source impedance
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Csupply vdd 0 100n
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 20
Ccm vcm 0 1n

* OTA outputs held at VCM through 100 ohm, each with its 2 pF load
Vout out_source 0 {vcm}
Routp out_source outp 100
Routn out_source outn 100
Coutp outp 0 2p
Coutn outn 0 2p

* Controls through 100 ohm with 200 ps edges. Storage is on from the start and
* the reset closes at 1 ns with gp at 0.80 V and gn at 0.30 V, the ends of the
* range that a residue can leave on the VG. Storage opens at 150 ns, reset at 151 ns.
.param edge=200p
Vos os_source 0 pwl(0 {vdd} 150n {vdd} {150n+edge} 0)
Vosb os_b_source 0 pwl(0 0 150n 0 {150n+edge} {vdd})
Vrst rst_source 0 pwl(0 0 1n 0 {1n+edge} {vdd} 151n {vdd} {151n+edge} 0)
Vrstb rst_b_source 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0 151n 0 {151n+edge} {vdd})
Ros os_source i_os 100
Rosb os_b_source i_os_b 100
Rrst rst_source i_rst 100
Rrstb rst_b_source i_rst_b 100

xdut gp gn sp sn outp outn vcm i_os i_os_b i_rst i_rst_b vdd 0 feedback

.ic v(gp)=0.8 v(gn)=0.3

.control
set num_threads=1
save v(gp) v(gn) v(sp) v(sn) v(vcm)
tran 20p 200n
let residual = -1
meas tran gp_phase find v(gp) at=26n
meas tran gn_phase find v(gn) at=26n
meas tran cm_phase find v(vcm) at=26n
let residual = 1e3 * max(abs(gp_phase - cm_phase), abs(gn_phase - cm_phase))

* reset injection, as the VG step after both switches opened
meas tran gp_before find v(gp) at=149n
meas tran gn_before find v(gn) at=149n
meas tran sp_before find v(sp) at=149n
meas tran gp_after find v(gp) at=195n
meas tran gn_after find v(gn) at=195n
meas tran sp_after find v(sp) at=195n
let step_gp = 1e3 * (gp_after - gp_before)
let step_gn = 1e3 * (gn_after - gn_before)
let step_sp = 1e3 * (sp_after - sp_before)
echo "steps when storage and reset open: gp $&step_gp mV, gn $&step_gn mV, sp $&step_sp mV"
if residual < 0
  quit 1
end
echo "reset_residual_mv = $&residual"
.endc
.end
