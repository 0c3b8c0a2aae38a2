# Areto

Areto is a 10-bit, 1 MS/s successive-approximation ADC hard macro for IHP SG13G2. It digitises one I or Q
baseband channel of a low-IF sub-GHz receiver and powers down between packets. Instead of a binary array
matched to 10 bits it uses capacitor mismatch error cancellation: a fully differential two-capacitor DAC
moves binary fractions of one reference charge into an integrator, in pairs of bits, with the same
capacitor always facing the virtual ground and cross-coupling setting the polarity. The macro runs from
1.08 to 1.32 V on sg13_lv devices with cap_cmim capacitors, from -40 to 85 C, with a 1.0 V peak-to-peak
differential full scale from bench references and a 20 MHz bench clock.

```
 VINP/VINN --[TG]--+ Cs                          +--[Cf]--+
                   |                             |        |
 VREFP/VREFN -[sw]-+ C2 --[in-line / cross]--VG--+-[Cos]-[OTA]--+--> [StrongARM + SR] --+
                   |                                     ^                              |
                   + C1 (never on the VG)                SC CMFB        q, q_b          v
                                                                  +------------- phases, drivers
 CLK --[clock gate]--> non-overlapping phi1/phi2 ----------------->+<--- sequencer (SystemVerilog)
 PD ---[synchroniser]--> bias (beta multiplier) and sequencer reset      --> DATA[9:0], VALID
```

## Results

Every figure below is from a transistor-level simulation of the schematics (no layout yet), with the run
that made it. Only `SIGNOFF PASS` from `signoff run` counts as signed off; rows still open are listed in
`signoff/pending`.

The table gives each figure from `signoff run signoff/areto.toml`, as `make test` ran it on a clean clone
at the end of this work, at the corner named. All are schematic figures; nothing is drawn yet.

| row | figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| codes_tt, codes | worst code error over eight DC inputs (LSB) | at most 2 | 1 | 4 | 1 | met at tt and ff_hot, open at ss_cold |
| loop_gain | OTA loop gain in its integrator feedback (dB) | at least 60 | 66.8 | 69.3 | 63.7 | met |
| phase_margin | differential phase margin (deg) | at least 60 | 76.6 | 72.7 | 79.5 | met |
| cm_phase_margin | common-mode loop phase margin (deg) | at least 60 | 69.1 | 67.8 | 67.6 | met |
| | offset residual stored at the VG (mV) | | 0.010 | 0.006 | 0.012 | printed |
| bias_startup | bias settling to 1 % (us) | at most 0.5 | 0.086 | 0.114 | 0.082 | met |
| wake_time | power-down release to first valid code (us) | at most 2 | 1.73 | 1.73, see below | 1.73 | met at tt and ff_hot, open at ss_cold |
| active_power | supply and reference power at 1 MS/s (mW) | at most 1.8 | 1.07 | | | met |
| pd_current | supply current in power-down, clock running (uA) | at most 10 | | | 4.8 | met, without the sequencer's own leakage |

The wake bench releases PD twice, once with the clock running and once after the clock was stopped in the
middle of a conversion. At ss_cold the first release gave 1.73 us, but ngspice stopped the run with
'timestep too small' at 4.28 us, after the second release, so the row has no value at that corner yet.
The model rows (sndr, sndr_mismatch, cancel_gain, model_agreement), the logic and flow rows and the stretch
rows are not built yet and stand in `signoff/pending` with their reasons.

The waveforms of one conversion at tt (input -40.5 mV, code 469 against an ideal 470) were looked at node by
node: the integrator outputs outp and outn, the VG nodes gp and gn, the comparator clock c_clk and its
latched decision q, the DAC drives d_in, d_x, d_sh and d_b2v, the Cs transfer drive s_xf, the reset drive
i_rst, and the DAC bottom nodes b1 and b2 of both sides. `make plot` remakes the figure below from that run.

![one conversion at tt](doc/conversion.png)

## Use

`make` netlists the schematics, compiles the sequencer and converts the eight test inputs at typical,
printing the codes as a table. `make test` runs the project's own tests (the code arithmetic of the
conversion bench and the Icarus sequencer test) and then `signoff run` on every configuration in
`signoff/`. `.ci/run` installs what a fresh machine lacks and calls `make test`.

The project needs these tools: ngspice 45 with OSDI and XSPICE d_cosim, Icarus Verilog 13, xschem, Tcl 8.6,
GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row of
the specification. Only its verdict `SIGNOFF PASS` means signed off.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | xschem leaf schematics: sampler, dac, ota, cmfb, comparator, bias |
| `spice/` | hand-written levels above them: integrator, core, phases, areto |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice testbenches and the conversion bench script |
| `scripts/` | conversion decks and code arithmetic shared by the bench and `make` |
| `signoff/` | the sign-off configuration, the locked rows and the pending list |
| `tests/` | the project's own tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design notes, the design review table and the design failures |

## CPU time

The CI budget comes from measured times. One conversion deck, as `benches/codes.tcl` writes it, took 8.7
CPU-minutes at tt when run alone. The eight decks of `signoff sim signoff/areto.toml codes --corner tt` took
12.4 minutes of wall time and 82.6 CPU-minutes on 8 cores. Most of that time goes to the phase generator,
whose delay chains put many time points into every clock edge. The whole CI run (`bash .ci/run` on a clean
clone with 8 cores) took 54 minutes (365 CPU-minutes), over the 30-minute aim, because the codes and wake benches run
at three corners each.
