Areto OTA alone: low-frequency differential gain, DC point closed through 1 GH from each output

* supply and common-mode reference, each through a source impedance
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Csupply vdd 0 100n
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 20
Ccm vcm 0 1n

* the bias cell's nominal 10 uA, drawn out of ib
Ibias ib 0 10u
Rbias ib 0 10meg

* powered up, controls through 1 kohm
Vpd pd_source 0 0
Rpd pd_source pd 1k
Vpdb pd_b_source 0 {vdd}
Rpdb pd_b_source pd_b 1k

* The switched-capacitor CMFB is replaced by the output average on 100 Mohm
* resistors. A fixed vcmfb would leave the output common mode at the mercy of the
* open-loop common-mode gain.
Rcmp outp vcmfb 100meg
Rcmn outn vcmfb 100meg
Ccmfb vcmfb 0 10n

* Each output feeds the opposite input through 1 GH, which sets the DC point
* and is open at the measuring frequency. The drive comes in through 1 F.
Lfbp outp inn 1g
Lfbn outn inp 1g
Cinp inp drive_p 1
Cinn inn drive_n 1
Vdrive_p drive_p 0 dc 0 ac 0.5
Vdrive_n drive_n 0 dc 0 ac 0.5 180

* next stage, about 2 pF per side
Cloadp outp 0 2p
Cloadn outn 0 2p

xdut inp inn outp outn vcmfb vcm ib pd pd_b vdd 0 ota

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
op
let outcm = (v(outp) + v(outn)) / 2
echo "output common mode $&outcm V"
ac dec 10 1 1k
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_db find gain at=10
print gain_db
.endc
.end
