Areto integrator loop: loop gain and phase margin in each transfer, CMFB margin, stored offset

* supply and common-mode reference, each through a source impedance
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Csupply vdd 0 100n
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 20
Ccm vcm 0 10n

* bias blocks, one 10 uA output per integrator copy
xbias iba ibb pd pd_b vdd 0 bias
xbias2 ibc ibd pd pd_b vdd 0 bias

* controls held for the transfer copies
Vpd pd 0 0
Vpdb pd_b 0 {vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}

* controls for the storage copy, phase 1 high first, release at the end of the fourth cycle
Vcm1 cm1 0 pulse({vdd} 0 24.4n 100p 100p 25.8n 50n)
Vcm1b cm1_b 0 pulse(0 {vdd} 24.4n 100p 100p 25.8n 50n)
Vcm2 cm2 0 pulse(0 {vdd} 25.4n 100p 100p 23.8n 50n)
Vcm2b cm2_b 0 pulse({vdd} 0 25.4n 100p 100p 23.8n 50n)
Vios ios 0 pulse({vdd} 0 198.3n 100p 100p 1 2)
Viosb ios_b 0 pulse(0 {vdd} 198.3n 100p 100p 1 2)
Virst irst 0 pulse({vdd} 0 199.3n 100p 100p 1 2)
Virstb irst_b 0 pulse(0 {vdd} 199.3n 100p 100p 1 2)

* integrator copy with the OTA outputs brought out for the probes and an offset source at one input;
* the feedback network is the leaf that the converter uses
.subckt integrator_probe gp gn outp outn vcm ib i_os i_os_b i_rst i_rst_b cm1 cm1_b cm2 cm2_b pd pd_b vdd vss
+ oap oan sp sn vcmfb vos=0
xota snx sp oap oan vcmfb vcm ib pd pd_b vdd vss ota
vos snx sn {vos}
xcmfb outp outn vcm vcmfb cm1 cm1_b cm2 cm2_b vdd vss cmfb
xfeedback gp gn sp sn outp outn vcm i_os i_os_b i_rst i_rst_b vdd vss feedback
.ends integrator_probe

* probe at the OTA outputs, a series source for voltage injection and a shunt source for current injection
.param inj_v=0 inj_i=0 ph_n=180
.subckt probe a b vac=0 iac=0 vph=0
vt b a dc 0 ac {vac} {vph}
it 0 a dc 0 ac {iac} {vph}
.ends probe

* load and DC paths of one copy
* The transfer copies have floating OTA inputs, VG and CMFB sense node. Each gets an inductor to its
* refreshed DC level, which fixes the operating point and is open from 100 Hz up.
.subckt load outp outn gp gn sp sn vcmfb vcm
cop outp 0 2p
con outn 0 2p
lsp sp outp 1g
lsn sn outn 1g
lgp gp vcm 1g
lgn gn vcm 1g
ecm cmo 0 vol='(v(outp)+v(outn))/2'
lcm vcmfb cmo 1g
.ends load

* Cs transfer, Cs on the VG with its bottom plates shorted
xa gpa gna outpa outna vcm iba lo hi lo hi hi lo lo hi pd pd_b vdd 0 oapa oana spa sna vcmfba integrator_probe
xpa_p oapa outpa probe vac={inj_v} iac={inj_i}
xpa_n oana outna probe vac={inj_v} iac={inj_i} vph={ph_n}
xla outpa outna gpa gna spa sna vcmfba vcm load
xcsa_p gpa csba cap_cmim w=63.25e-6 l=63.25e-6 m=1
xcsa_n gna csba cap_cmim w=63.25e-6 l=63.25e-6 m=1
lcsa csba vcm 1g

* DAC share, C2 on the VG in series with C1
xb gpb gnb outpb outnb vcm ibb lo hi lo hi hi lo lo hi pd pd_b vdd 0 oapb oanb spb snb vcmfbb integrator_probe
xpb_p oapb outpb probe vac={inj_v} iac={inj_i}
xpb_n oanb outnb probe vac={inj_v} iac={inj_i} vph={ph_n}
xlb outpb outnb gpb gnb spb snb vcmfbb vcm load
xc2b_p gpb mbp cap_cmim w=44.72e-6 l=44.72e-6 m=1
xc1b_p mbp vcm cap_cmim w=44.72e-6 l=44.72e-6 m=1
xc2b_n gnb mbn cap_cmim w=44.72e-6 l=44.72e-6 m=1
xc1b_n mbn vcm cap_cmim w=44.72e-6 l=44.72e-6 m=1
lmbp mbp vcm 1g
lmbn mbn vcm 1g

* plain hold, nothing on the VG
xc gpc gnc outpc outnc vcm ibc lo hi lo hi hi lo lo hi pd pd_b vdd 0 oapc oanc spc snc vcmfbc integrator_probe
xpc_p oapc outpc probe vac={inj_v} iac={inj_i}
xpc_n oanc outnc probe vac={inj_v} iac={inj_i} vph={ph_n}
xlc outpc outnc gpc gnc spc snc vcmfbc vcm load

* offset storage with 2 mV at one OTA input, released in the transient
xd vgp vgn outpd outnd vcm ibd ios ios_b irst irst_b cm1 cm1_b cm2 cm2_b pd pd_b vdd 0 oapd oand spd snd vcmfbd
+ integrator_probe vos=2m
xpd_p oapd outpd probe vac={inj_v} iac={inj_i}
xpd_n oand outnd probe vac={inj_v} iac={inj_i} vph={ph_n}
cod_p outpd 0 2p
cod_n outnd 0 2p
ecmd cmd 0 vol='(v(outpd)+v(outnd))/2'
lcmd vcmfbd cmd 1g

* With the feedback leaf in every copy the sparse solver lost its pivot at the first time step
* ('timestep too small' at node vdd, extracted OTA, tt and ff_hot). A larger pivrel kept it until
* the OTA's cascode bias changed, after which one mismatch sample at tt stopped at the first step
* (node xbias.vn); KLU runs through it.
.option rshunt=1e12 pivrel=1e-2 klu
* The unity-gain OTA with its CMFB is a hard start for Newton at ss_cold, so every copy gets a first guess.
.nodeset v(outpa)={vcm} v(outna)={vcm} v(xa.xota.o1a)=0.48 v(xa.xota.o1b)=0.48 v(xa.xota.za)=0.48 v(xa.xota.zb)=0.48
+ v(xa.xota.fa)={vdd-0.4} v(xa.xota.fb)={vdd-0.4} v(xa.xota.tail)=0.2 v(xa.xota.tcm)=0.2 v(xa.xota.na)=0.16 v(xa.xota.nb)=0.16
+ v(iba)={vdd-0.6} v(xa.xota.vbn)=0.38 v(xa.xota.vcn)=0.52 v(xa.xota.vcp)={vdd-1} v(xa.xota.cmd)={vdd-0.75}
.nodeset v(outpb)={vcm} v(outnb)={vcm} v(xb.xota.o1a)=0.48 v(xb.xota.o1b)=0.48 v(xb.xota.za)=0.48 v(xb.xota.zb)=0.48
+ v(xb.xota.fa)={vdd-0.4} v(xb.xota.fb)={vdd-0.4} v(xb.xota.tail)=0.2 v(xb.xota.tcm)=0.2 v(xb.xota.na)=0.16 v(xb.xota.nb)=0.16
+ v(ibb)={vdd-0.6} v(xb.xota.vbn)=0.38 v(xb.xota.vcn)=0.52 v(xb.xota.vcp)={vdd-1} v(xb.xota.cmd)={vdd-0.75}
.nodeset v(outpc)={vcm} v(outnc)={vcm} v(xc.xota.o1a)=0.48 v(xc.xota.o1b)=0.48 v(xc.xota.za)=0.48 v(xc.xota.zb)=0.48
+ v(xc.xota.fa)={vdd-0.4} v(xc.xota.fb)={vdd-0.4} v(xc.xota.tail)=0.2 v(xc.xota.tcm)=0.2 v(xc.xota.na)=0.16 v(xc.xota.nb)=0.16
+ v(ibc)={vdd-0.6} v(xc.xota.vbn)=0.38 v(xc.xota.vcn)=0.52 v(xc.xota.vcp)={vdd-1} v(xc.xota.cmd)={vdd-0.75}
.nodeset v(outpd)={vcm} v(outnd)={vcm} v(xd.xota.o1a)=0.48 v(xd.xota.o1b)=0.48 v(xd.xota.za)=0.48 v(xd.xota.zb)=0.48
+ v(xd.xota.fa)={vdd-0.4} v(xd.xota.fb)={vdd-0.4} v(xd.xota.tail)=0.2 v(xd.xota.tcm)=0.2 v(xd.xota.na)=0.16 v(xd.xota.nb)=0.16
+ v(ibd)={vdd-0.6} v(xd.xota.vbn)=0.38 v(xd.xota.vcn)=0.52 v(xd.xota.vcp)={vdd-1} v(xd.xota.cmd)={vdd-0.75}

.control
set num_threads=1
let lg = 1e3
let pm = 1e3
let pmcm = 1e3
let transfer_gain = -1e3
let transfer_fc = -1

* differential runs, then common-mode runs
foreach mode 0 1
  if $mode = 1
    alterparam ph_n=0
  end
  alterparam inj_v=1
  alterparam inj_i=0
  reset
  ac dec 10 100 10g
  set vplot = $curplot
  alterparam inj_v=0
  alterparam inj_i=1
  reset
  ac dec 10 100 10g
  let k = 0
  foreach c a b c d
    if $mode = 0
      let tv = -({$vplot}.v(oap$c)-{$vplot}.v(oan$c))/({$vplot}.v(outp$c)-{$vplot}.v(outn$c))
    else
      let tv = -({$vplot}.v(oap$c)+{$vplot}.v(oan$c))/({$vplot}.v(outp$c)+{$vplot}.v(outn$c))
    end
    let ib = -i(v.xp{$c}_p.vt)
    let ti = (1-ib)/ib
    let t = (tv*ti-1)/(tv+ti+2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let gain = -1e3
    let fc = -1
    let phase = -1e3
    meas ac gain find tdb at=1k
    meas ac fc when tdb=0 fall=1
    if (gain eq -1e3) or (fc eq -1)
      echo "loop: no gain or no 0 dB crossing in copy $c, no figures"
      quit 1
    end
    meas ac phase find tph at=fc
    if phase eq -1e3
      echo "loop: no phase at the crossing in copy $c, no figures"
      quit 1
    end
    let margin = 180+phase
    if $mode = 0 & k = 0
      let transfer_gain = gain
      let transfer_fc = fc
    end
    if $mode = 0
      if k < 3 & gain < lg
        let lg = gain
      end
      if margin < pm
        let pm = margin
      end
    else
      if margin < pmcm
        let pmcm = margin
      end
    end
    let k = k + 1
  end
end

* stored offset, the VG difference after release with 2 mV at one OTA input
alterparam inj_v=0
alterparam inj_i=0
alterparam ph_n=180
reset
tran 0.1n 230n
let vgd = 1e3
let vgdiff = v(vgp)-v(vgn)
meas tran vgd find vgdiff at=225n
if vgd eq 1e3
  echo "loop: no VG difference after the release, no figures"
  quit 1
end
let residual = abs(vgd)*1e3

echo "loop_gain_db = $&lg"
echo "phase_margin_deg = $&pm"
echo "cm_phase_margin_deg = $&pmcm"
echo "vg_residual_mv = $&residual"
let transfer_mhz = transfer_fc/1e6
echo "transfer_gain_db = $&transfer_gain"
echo "transfer_unity_mhz = $&transfer_mhz"
.endc
.end
