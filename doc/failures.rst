Design failures
===============

Each entry gives what failed, the cause and the fix, with the run that showed it.

Share switch channel charge
---------------------------

The first share of a conversion came out 1 % short on the N side and 0.4 % on the P side, so the MSB step
moved the residue by 247.4 mV instead of 249.8 mV (2.4 LSB). The share switch between b1 and b2 was a
20/0.3 um transmission gate. While it is on, its channel holds charge drawn from the bottom node, and at
0.8 V (P side) and 0.3 V (N side) that charge has opposite signs, so it does not cancel between the sides.
We cut the gate to 10/0.2 um, since channel charge goes with W times L while the conductance goes with W
over L. The first step then moved the residue within 0.12 mV of the ideal. Seen in a stand-alone run of the
DAC and sampler at tt with the switch drives from the conversion table and an ideal integrator in the
testbench, outside the project.

Integrator gain set by a single-plate Cf
----------------------------------------

The first conversion at tt read 698 for an input whose ideal code is 695. Cf was one 63 um square while
Cs, C1 and C2 were built from 750 fF units, so the perimeter term made Cs/Cf 0.9975 and C2/Cf 0.4988. The
bench references also charged through 20 ohm into 10 nF, a 200 ns time constant, and were still 0.5 % low
at the first conversion. Cf is now eight of the same units, and the bench bypass is 1 nF. Seen in a
stand-alone run of one conversion deck at tt, with the residue read at the end of every cycle.

Comparator memory
-----------------

The first comparator (8 um input pair, no integration capacitors, latch wired straight to the StrongARM
outputs) decided inputs of 0.1 mV wrongly and followed its previous decision. The NAND inputs load the two
outputs differently depending on the held state, and integration lasted only about 0.1 ns. Isolation
inverters now give both outputs the same load, and 0.73 pF capacitors on the input-pair drains lengthen
the integration. Seen in the comparator bench at tt.

Comparator noise over budget
----------------------------

With a 24 um input pair and 0.43 pF integration capacitors, the noise estimate from .noise at ff_hot was
81 uV against the 80 uV budget. A 32 um pair with 0.73 pF capacitors gives 64 uV. Seen in the comparator
bench at ff_hot.

Slow bias start-up
------------------

With L = 4 um in the beta-multiplier core and a strong 1/1 um injector, the bias settled in 0.36 to
0.39 us with a 3.7 times overshoot, because the large gate capacitance slowed the loop. L = 2 um and a
0.5/2 um injector settle in 0.07 to 0.11 us with about 2 times overshoot. Seen in the start-up bench at
tt, ss_cold and ff_hot.

Common-mode feedback sign
-------------------------

A switched-capacitor CMFB driving the first-stage PMOS loads gave positive common-mode feedback through
the inverting output stage, so the operating point latched at a rail. The CMFB now drives a pair that
compares the sensed level with VCM and steers current into the folding nodes. Seen in the loop bench at
tt.

Latch-up of the storage connection
----------------------------------

In the unity-gain storage connection a low input common mode turned the input pair off, and the freed
current drove both outputs to ground. A short-channel bypass device with its gate on VCM now takes over the
tail current when the input common mode falls, the CMFB mirror gain is 2.5 and the tail is long. Seen in
the loop bench at ss_cold.

Mirror ratios
-------------

Unequal finger widths put the OTA tail at 247 uA instead of 200 uA. Every mirror now uses units with the
same finger width. Seen in the loop bench at tt.

rppd operating point
--------------------

The rppd nulling resistors (r3_cmc model) gave NaN during gmin and source stepping, and floating VG and
OTA input nodes took wrong levels from switch leakage. The loop bench gives nodesets and holds floating
nodes at their refreshed level through 1 GH inductors. The conversion benches avoid the problem by
ramping every source from zero, so the operating point at time zero is trivial. Seen in the loop bench
and in the first conversion deck, whose operating point fell back to a transient one.

Phase gap at ff_hot
-------------------

With three delay cells in the gap chain the non-overlap gap at ff_hot was 1.03 ns, on the edge of the
1 ns needed. A fourth, shorter delay cell gives 1.12 ns at ff_hot and 1.35 ns at tt. Seen in the logic
deck at ff_hot.

Sequencer outputs unknown at time zero
--------------------------------------

A reset that is high from its declaration gives Icarus no rising edge, so the sequencer outputs stayed X
in the Icarus bench. The bench now drives reset from X to 1 at time zero. Seen in the Icarus sequencer
test.

Conversion deck CPU time
------------------------

The first whole-converter deck took about 25 CPU-minutes for one conversion. XSPICE cuts trtol to 1 when
A devices are present, and the logic with its delay chains adds many time points. Setting xtrtol back to
7 and reltol to 1e-3 brought one conversion to 8.7 CPU-minutes. Seen in stand-alone runs of one
conversion deck at tt.

Switch order in a transfer
--------------------------

The input at -40.5 mV read 467 against an ideal 470 at tt. Its first step, a share with C2 on the VG,
moved the residue by 248.9 mV instead of 250 mV. The share switch opened before the VG switch, as the plan
had it, so half of its channel charge went back through C2 into the integrator, with opposite signs on the
two sides. The VG and top-plate switches now open first on the early phase, and the share and dump
switches follow on the late phase. With the DAC and an ideal integrator in a stand-alone testbench the
first step then came within 0.05 mV of the ideal for either sign. Seen in the codes bench at tt and in a
stand-alone run of the same deck with the residue read at every cycle.

VG reset that loaded the OTA during offset storage
--------------------------------------------------

Resized to about 1 kOhm at ss_cold (12/0.3 um NMOS, 24/0.3 um PMOS), the VG reset switch cut the
common-mode phase margin of the offset-storage connection from 69.1 to 58.1 degrees at tt and to
58.2 at ff_hot. During storage the reset switch is all that isolates Cf and Cos from the OTA outputs,
and at 0.23 kOhm (tt, 0.55 V) the outputs carry nearly the whole 9 pF. The reset is now 8/0.5 um and
16/0.5 um (1.7 kOhm worst at ss_cold), which leaves 61.1 to 65.5 degrees with both layouts extracted.
Seen in the loop bench at tt, ss_cold and ff_hot.

No operating point with every switch open
-----------------------------------------

With the supplies at their values from time zero and PD high, every switch of the converter is open,
and ngspice found no operating point: Newton, dynamic and true gmin stepping and source stepping all
failed, and the run fell back to a transient operating point. The smallest failing case is two nodes
held only by off transmission gates and joined by one cap_cmim, whose model puts a 55 mOhm resistor in
series with the capacitor, so a node with a conductance of 18 S otherwise sees only picoamperes. The
same pair without the capacitor converges. The conversion, wake, power and pd decks therefore start
with `uic` from an initial state of the supplies, references, VG, outputs, CMFB node and the SR latch,
and stay in power-down for the first 85 ns (300 ns in the wake deck). Seen in op runs of the whole
converter and of the integrator and CMFB alone at tt.

Wrong comparator decisions from the time-step control
-----------------------------------------------------

Inside the converter the comparator decided residues of +1.8 mV and +5.7 mV as negative at ss_cold,
and -3.2 mV as positive at tt, while alone it resolves 0.1 mV. The differential and common-mode
inputs were steady over the 5 ns after the strobe. Replayed from the saved waveforms (inputs, c_clk
and vdd as sources, the SR latch state from the previous strobes), the comparator decided every one
of them correctly. The cause was the simulator: with reltol 1e-3 and trtol 7 ngspice took 300 to
400 ps steps through the StrongARM's integration and regeneration at ss_cold, and the small
differential signal was lost in the truncation error. With trtol 2 every decision of the same
conversion was right and the residues agreed with a reltol 1e-4 run within 0.2 mV. Seen in
conversion decks at tt and ss_cold, with the probe that scripts/waveform.tcl keeps.

Codes at ss_cold
----------------

The codes read 4 LSB off at ss_cold. Most of that was the simulator (see the entry above): with
trtol 2 the input at 0.4497 V converts to 973 against an ideal 972 with the bias as drawn. The OTA is
still the slowest part there. In a dump phase the VG jumps by 128 mV differential when C2 connects,
and the OTA brings it back at about 16 mV/ns and then with a time constant of 3.8 ns, leaving about
1.7 mV when C2 is disconnected, because the first stage slews on its cascode branch current into the
2 pF Miller capacitor and the beta multiplier gives 55 % of its typical current. The phase generator
also takes about 5 ns from the clock edge to the next phase's early switch at ss_cold. A bias
resistor of 32 um instead of 40 um (1.56 times the current) left 0.03 mV on the VG in the dac
bench, but cut the loop gain at ff_hot to 59.9 dB, and the conversion came out 974, so the bias was
kept. Seen in conversion decks at ss_cold with the VG, the DAC bottom nodes and the OTA's first
stage probed, in the dac bench at ss_cold, and in the loop bench at every corner.
