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

The DAC with its switches, the OTA and the integrator's feedback cell (Cf, the offset-storage
capacitors and their switches) are drawn in Magic, and every bench simulates their extraction. The
sampler, the comparator, the CMFB, the bias and the phase generator are still schematics with estimated
wire loads. Only `SIGNOFF PASS` from `signoff run` counts as signed off; rows still open are listed in
`signoff/pending`, which CI prints.

The table gives each figure as `signoff run signoff/areto.toml` printed it in a clean-clone run of
`bash .ci/run` on 2026-12-21 at commit 8b746bb, whose sources this version keeps.

| row | figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| codes_tt, codes | worst code error over eight DC inputs (LSB) | at most 2 | 2 | 4 | 2 | met at tt and ff_hot, open at ss_cold |
| loop_gain | OTA loop gain in its integrator feedback (dB) | at least 60 | 68.7 | 71.3 | 65.9 | met |
| phase_margin | differential phase margin (deg) | at least 60 | 84.9 | 80.8 | 86.6 | met |
| cm_phase_margin | common-mode loop phase margin (deg) | at least 60 | 68.0 | 72.1 | 67.2 | met |
| bias_startup | bias settling to 1 % (us) | at most 0.5 | 0.091 | 0.096 | 0.087 | met |
| wake_time | power-down release to first valid code (us) | at most 2 | 1.75 | 1.76 | 1.75 | met |
| active_power | supply and reference power at 1 MS/s (mW) | at most 1.8 | 1.07 | | | met |
| pd_current | supply current in power-down, clock running (uA) | at most 10 | | | 4.70 | met, without the sequencer's own leakage |
| offset_stretch | input-referred offset before trim, 3 sigma of 30 samples (mV) | at most 10 (stretch) | 8.3 | | | met at tt |
| dac_first_step | first DAC step against the sampled input (%) | within 0.3 | +0.28 | +0.22 | +0.22 | met |
| dac_alpha | C1/C2 mismatch alpha, 10 samples (%) | within 1 | -0.05 to -0.09 | | | met |
| non_overlap | phase non-overlap gap (ns) | at least 1 | 1.58 | 2.29 | 1.23 | met |
| track_resistance | worst track-path resistance, 0.30 to 0.80 V (ohm) | at most 1400 | 398 | 1122 | 211 | met |
| comparator_noise | comparator input-referred noise (uV rms) | at most 80 | 49.5 | 34.5 | 63.8 | met |
| comparator_decision | clock to decision at 0.1 mV (ns) | at most 5 | 1.81 | 3.43 | 1.19 | met |

The model rows (sndr, sndr_mismatch, cancel_gain, model_agreement), the logic and flow rows and the
stretch row sndr_stretch are not built yet and stand in `signoff/pending` with their reasons.

The drawn blocks have their own configurations, each with DRC, LVS and one row on the block alone at the
three corners, run by `make test`.

| block | configuration | area (um2) | own row | layout |
|---|---|---|---|---|
| DAC, both sides with switches | `signoff/dac.toml` | 35,147 | share_ratio 0.499 to 0.501 (0.49 to 0.51) | ![DAC](doc/dac_layout.png) |
| OTA | `signoff/ota.toml` | 12,367 | ota_gain 75.0 dB worst (at least 66.4) | ![OTA](doc/ota_layout.png) |
| feedback cell | `signoff/feedback.toml` | 46,166 | reset_residual 46.9 mV worst (at most 67) | ![feedback](doc/feedback_layout.png) |

The DAC configuration also applies a planted layout slip (tests/faults/dac_layout_pattern_swap.patch,
one entry of the common-centroid pattern naming C2p where C2n belongs), which LVS must catch.

Each block's shortest bench was also run once, outside CI, at the crossings of the specification's
ranges. doc/crossings.rst keeps that table and the command that made it. Every row holds there except
the first DAC step at fast, cold and high supply with slow passives, which stands in `signoff/pending`.

The waveforms of one conversion at tt (input -40.5 mV) show the integrator outputs outp and outn, the VG
nodes gp and gn, the comparator clock c_clk and its latched decision q, the DAC drives, the Cs transfer
drive s_xf, the reset drive i_rst, and the DAC bottom nodes b1 and b2 of both sides. `make plot` remakes
the figure below from that run; the figure in doc/ was made before the DAC and OTA were drawn.

![one conversion at tt](doc/conversion.png)

## Use

`make` netlists the schematics, compiles the sequencer and converts the eight test inputs at typical,
printing the codes as a table. `make test` builds the netlists, the sequencer and the layouts, runs the
project's own tests and then `signoff run` on every configuration in `signoff/`. The tests are the code
arithmetic of the conversion bench (tests/test_conversion.tcl), the offset sum (tests/test_offset.tcl),
the block benches on decks where their measure cannot succeed (tests/test_benches.tcl), a deck run from a
path with capitals and with the sequencer missing (tests/test_capitals.tcl), and the Icarus sequencer test.
`.ci/run` installs what a fresh machine lacks and calls `make test`.

`make layout` draws the DAC, the OTA and the feedback cell in Magic from layout/*.tcl, `make layout-png`
renders doc/*_layout.png from the GDS, `make crossings` runs each block's shortest bench at the crossings
of the ranges, and `make plot` remakes doc/conversion.png.

The project needs these tools: ngspice 45 with OSDI and XSPICE d_cosim, Icarus Verilog 13, xschem, Magic,
KLayout, Tcl 8.6, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that
judges every row of the specification. Only its verdict `SIGNOFF PASS` means signed off.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | xschem leaf schematics: sampler, dac, ota, cmfb, feedback, comparator, bias |
| `spice/` | hand-written levels above them: integrator, core, phases, areto |
| `rtl/` | the sequencer in SystemVerilog |
| `layout/` | Magic scripts of the drawn cells and the OTA's KLayout post-step |
| `benches/` | ngspice testbenches, the conversion deck and its shared includes, the codes and offset scripts |
| `scripts/` | conversion arithmetic shared by the bench and `make`, the waveform and crossings scripts, plots |
| `signoff/` | the sign-off configurations, the locked rows and the pending list |
| `tests/` | the project's own tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design failures, crossings table and plots |

## CPU time

The CI budget comes from measured times. One conversion at tt costs 12.8 CPU-minutes: the codes
bench (`signoff sim signoff/areto.toml codes --corner tt`, two decks of four conversions side by side,
run alone on 8 cores on 2026-12-21) took 102.1 (101.7 user, 0.3 system) CPU-minutes for its eight conversions and
51.5 minutes of wall time. The whole CI run of the results above (`time bash .ci/run` on a clean
clone with an empty HOME and CI=true, 8 cores) took 67.0 minutes of wall time and 442.8 CPU-minutes
(441.3 user, 1.5 system); for about 22 of those minutes a two-process crossings run shared the machine.

Both are over their aims of 2.5 CPU-minutes a conversion and 180 CPU-minutes for CI, and the item stands
in `signoff/pending`. ngspice spends most of each time point loading the transistor models (14.0 of 15.6 s
in a 0.2 us run of one deck at tt), and the extraction of the drawn cells added about a quarter.
The decks start in power-down from an initial state, convert four inputs back to back, use KLU and save
only the probed nodes. Two decks stopped with 'timestep too small' at reltol 1e-3, so the conversion decks
now run at reltol 3e-4 with a 1 ns TMAX, which costs about a third more. The codes bench runs at three
corners and the wake bench (4.25 us) at three, and these take most of the CI time; a machine with two
cores would need well over the 120 minutes that CI allows.
