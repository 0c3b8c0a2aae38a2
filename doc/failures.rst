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
