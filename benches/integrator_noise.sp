* areto integrator noise: output noise in hold, VG noise with C2 on it, and the noise across the storage capacitors, from .noise
* supply and common-mode reference, each through a source impedance
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Csupply vdd 0 100n
Vcm vcm_source 0 {vcm} ac 1
Rcm vcm_source vcm 20
Ccm vcm 0 10n

* bias, one output per copy
xbias ibh ibs pd pd_b vdd 0 bias
xbias2 ibt ibspare pd pd_b vdd 0 bias
Vpd pd 0 0
Vpdb pd_b 0 {vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}

* hold: Cf across the OTA, VG and storage switches open, what the comparator sees at a strobe
* The floating VG, OTA inputs and CMFB sense node each get a 1 GH inductor to their refreshed
* level, which sets the operating point and is open above 100 Hz.
xotah snh sph outph outnh vcmfbh vcm ibh pd pd_b vdd 0 ota
xcmfbh outph outnh vcm vcmfbh hi lo lo hi vdd 0 cmfb
xfeedbackh gph gnh sph snh outph outnh vcm lo hi lo hi vdd 0 feedback
coph outph 0 2p
conh outnh 0 2p
lsph sph outph 1g
lsnh snh outnh 1g
lgph gph vcm 1g
lgnh gnh vcm 1g
ecmh cmh 0 vol='(v(outph)+v(outnh))/2'
lcmh vcmfbh cmh 1g

* dump: the hold connection with C2 on each VG, its bottom at VCM
xotat snt spt outpt outnt vcmfbt vcm ibt pd pd_b vdd 0 ota
xcmfbt outpt outnt vcm vcmfbt hi lo lo hi vdd 0 cmfb
xfeedbackt gpt gnt spt snt outpt outnt vcm lo hi lo hi vdd 0 feedback
xc2p gpt vcm cap_cmim w=44.72u l=44.72u m=1
xc2n gnt vcm cap_cmim w=44.72u l=44.72u m=1
copt outpt 0 2p
cont outnt 0 2p
lspt spt outpt 1g
lsnt snt outnt 1g
lgpt gpt vcm 1g
lgnt gnt vcm 1g
ecmt cmt 0 vol='(v(outpt)+v(outnt))/2'
lcmt vcmfbt cmt 1g

* storage: each OTA input tied to the output it pulls down, VG at VCM, Cf in place
xotas sns sps outps outns vcmfbs vcm ibs pd pd_b vdd 0 ota
xcmfbs outps outns vcm vcmfbs hi lo lo hi vdd 0 cmfb
xfeedbacks gps gns sps sns outps outns vcm hi lo hi lo vdd 0 feedback
cops outps 0 2p
cons outns 0 2p
ecms cms 0 vol='(v(outps)+v(outns))/2'
lcms vcmfbs cms 1g
* voltage across each side's storage capacitors, the error that storage freezes
eacrossp acrossp 0 sps gps 1
eacrossn acrossn 0 sns gns 1

* a first guess for Newton, as in the loop bench
.nodeset v(outph)={vcm} v(outnh)={vcm} v(xotah.o1a)=0.48 v(xotah.o1b)=0.48 v(xotah.za)=0.48 v(xotah.zb)=0.48
+ v(xotah.fa)={vdd-0.4} v(xotah.fb)={vdd-0.4} v(xotah.tail)=0.2 v(xotah.tcm)=0.2 v(xotah.na)=0.16 v(xotah.nb)=0.16
+ v(ibh)={vdd-0.6} v(xotah.vbn)=0.38 v(xotah.vcn)=0.52 v(xotah.vcp)={vdd-1} v(xotah.cmd)={vdd-0.75}
.nodeset v(outpt)={vcm} v(outnt)={vcm} v(xotat.o1a)=0.48 v(xotat.o1b)=0.48 v(xotat.za)=0.48 v(xotat.zb)=0.48
+ v(xotat.fa)={vdd-0.4} v(xotat.fb)={vdd-0.4} v(xotat.tail)=0.2 v(xotat.tcm)=0.2 v(xotat.na)=0.16 v(xotat.nb)=0.16
+ v(ibt)={vdd-0.6} v(xotat.vbn)=0.38 v(xotat.vcn)=0.52 v(xotat.vcp)={vdd-1} v(xotat.cmd)={vdd-0.75}
.nodeset v(outps)={vcm} v(outns)={vcm} v(xotas.o1a)=0.48 v(xotas.o1b)=0.48 v(xotas.za)=0.48 v(xotas.zb)=0.48
+ v(xotas.fa)={vdd-0.4} v(xotas.fb)={vdd-0.4} v(xotas.tail)=0.2 v(xotas.tcm)=0.2 v(xotas.na)=0.16 v(xotas.nb)=0.16
+ v(ibs)={vdd-0.6} v(xotas.vbn)=0.38 v(xotas.vcn)=0.52 v(xotas.vcp)={vdd-1} v(xotas.cmd)={vdd-0.75}

.control
set num_threads=1
let hold_uv = -1
let storage_uv = -1
let vg_uv = -1

noise v(outph,outnh) Vcm dec 20 1k 10g
let hold_uv = onoise_total * 1e6
noise v(acrossp,acrossn) Vcm dec 20 1k 10g
let storage_uv = onoise_total * 1e6
noise v(gpt,gnt) Vcm dec 20 1k 10g
let vg_uv = onoise_total * 1e6

if (hold_uv <= 0) or (storage_uv <= 0) or (vg_uv <= 0)
  echo "integrator noise: no integrated noise, no figures"
  quit 1
end
echo "hold_noise_uv = $&hold_uv"
echo "storage_noise_uv = $&storage_uv"
echo "dump_vg_noise_uv = $&vg_uv"
.endc
.end
