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

RESULTS_TABLE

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

CPU_TIME
