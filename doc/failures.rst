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

Converter gain from a drawn DAC against an undrawn Cs
-----------------------------------------------------

With the DAC, the OTA and the feedback leaf extracted, the codes at tt read 4 LSB off at both ends of
the range (968 against 972 at 0.4497 V, 55 against 51 at -0.4497 V), a gain error of about -0.9 %. Each
drawn cap_cmim unit extracts about 2.7 fF of plate-to-plate fringe beyond the kit's model (10.7 fF
between b2 and t2 over C2's four units), and the t2 and b2 tracks of the switch channel ran side by side
for another 2.7 fF. C2 thus came out 0.45 % larger while the undrawn Cs kept the model's value. The
dac bench hid this at first, because it compared the first step with FS/4 at the output, which also
carries the extracted coupling of Cf to its outputs (42 fF from gp to outp). Cf scales the sampled
input and the DAC alike, so it does not set the converter's gain. The channel now puts vcm between t2
and b2, the sampler carries the fringe of its eight units (21.6 fF per side) as an estimate until it
is drawn, and the dac bench measures the first step against a sampled input of FS/4. The codes at tt
then read at most 2 LSB off. Seen in `signoff sim signoff/areto.toml codes --corner tt` and in the dac
bench at tt with each of the DAC and the feedback leaf extracted alone.

Input gain from the drawn sampler
---------------------------------

When the sampler was drawn, its extraction replaced the wire estimates and the dac bench's first step
at tt went from 0.25 % to 0.41 % against the sampled input (budget 0.3 %). The sampled input's gain
fell from -1.12 % to -1.26 % while the DAC's step stayed the same. In the checkerboard of Cs units
each side's Metal4 column track runs under the other side's units, which gives 3.3 fF from tsn to bsp
and 2.7 fF from tsp to bsn, and the drawn plate-to-plate fringe is 17.9 fF per side where the estimate
was 21.6 fF. Both take charge from the differential transfer.

Larger Cs units centre the step. With 22.35 um units (0.45 % more capacitance) the locked corners read
-0.03 %, +0.02 % and -0.01 %, but the crossings then gave -0.42 % at ss_hot, because the step's spread
over the crossings is about 0.5 % (it was -0.15 % to +0.36 % before). The units were then made 22.33 um
(0.27 % more), which put the locked corners at +0.15 %, +0.16 % and +0.20 % (tt, ss_cold, ff_hot) and
the crossings at +0.05 %, +0.11 %, -0.25 % and +0.27 % (`signoff sim signoff/areto.toml dac` and
`make crossings` with every drawn cell extracted). The larger unit also lowers the full-scale input by
the same 0.27 %.

Drawn comparator's wiring offset
--------------------------------

With the drawn comparator extracted in the converter, the model bench's comparator deck stopped at tt
with no decision within a strobe. The threshold deck had found -0.82 mV, and the comparator deck's
small inputs sat 0.1 mV either side of it, but the drawn cell decided otherwise there. The threshold
deck drove the comparator from a bare 200 ohm source, while the comparator deck and the converter put
about 2 pF on each input. With 2 pF the same bisection gives +1.57 mV, against 0.01 mV for the
schematic in either case, and the comparator deck still did not flip at 0.1 mV below it, so the drawn
cell's decision also depends on the strobes before it. Mirror pairs of the extracted coupling
capacitors differ most at the regeneration nodes (tail to xn 7.43 fF against 7.06 fF to xp, vss to xn
9.30 fF against 9.04 fF to xp). Averaging each mirrored pair of capacitors in copies of the extraction
traced it to the input pair's interleave (xn xp xp xn put xp's drains and inp's gates beside the clock
riser and the middle of the tail track) and to q and q_b running beside outn and outp unequally in the
gate channels, which made the threshold depend on the state of the output latch. The pair is now
placed M1 M1 | M2 M2 in mirror, every crossing pair of tracks has mirrored drops, q and q_b sit between
their own shields, and the threshold deck has the 2 pF load. The extraction then gives +0.061 mV with
and without the load at tt, and the codes at tt stay within 2 LSB (`signoff sim signoff/areto.toml
codes model --corner tt`). The pair is no longer common-centroid along the row, so a linear gradient
across it now shows as offset, which no bench here simulates.

Model offset from the whole first residue
-----------------------------------------

The model bench gave the model the dac bench's residue after a zero input (residue_offset_mv) as the
VG's offset. In mismatch samples that residue reached 1.5 to 2.9 mV, and because a VG offset rides on
every DAC transfer with the sign of its connection, sndr_mismatch read 44.9 to 53.7 dB at tt (CI run
of 2082b42). The loop bench's stored residual at the VG in the same samples was only 0.01 to 0.07 mV,
so nearly all of the residue is charge that the sampler and the reset leave once, which shifts every
code and nothing more. The dac bench now also prints the VG difference right after the input transfer
(vg_offset_mv), the model takes that as ota_offset_v, and the rest of the residue enters as a new
input_offset_v added to the sample. The ten samples at tt then gave 56.13 to 56.27 dB (`signoff sim
signoff/areto.toml model --corner tt`, with the drawn comparator extracted), and the nominal run
56.29 dB against 56.21 dB before.

OTA gain at 85 C and 1.08 V
---------------------------

At the crossings of 85 C with 1.08 V the integrator's loop gain fell to 58.5 dB (ss, wcs) and 58.0 dB
(ff, bcs), and the OTA's own gain to 65.6 dB. The narrow diode MB7 needed about 0.99 V, so the PMOS
cascode gate fell to 0.09 V, its sink MB6 went into triode and the cascode M4 lost its saturation
margin. At ff the bias cell gives about 38 % more current and the output stage's gate level is low, so
the NMOS cascode M7 also sat at the edge of saturation. MB7 was widened to 0.7 um, M7A and M7B became 48/1 um
and the NMOS cascode diode MB5 2 um wide. The same crossings then gave 60.8 dB and 61.9 dB for the
loop and 68.9 dB for the OTA, with the three corners still met. The same first run of the crossings
found the common-mode phase margin at 57.4 degrees at ff_cold_wcs, and the nulling resistor was
changed together with the cascode bias before the table was run again. Seen in `make crossings` (loop
and ota_block) and in the loop bench at tt, ss_cold and ff_hot.

First DAC step at ss_cold
-------------------------

The first DAC step read 0.43 % too large against the sampled input at ss_cold, over the 0.3 % gain
budget. The first suspect, the channel charge of the 10/0.13 um precharge switch, leaves C2's P-side
bottom plate 3.6 mV above VREFP at tt, but it cancels in the mean of the two step polarities: in the
share with C2's top at VCM the b2 charge goes into the step, and in the share with C2 on the VG the
top-plate charge, frozen before the precharge opens, goes in instead. Shrinking the switch to 1 um
moved the two steps by 0.38 % each in opposite directions and the mean by 0.01 %. With the OTA replaced
by an ideal amplifier the same bench read +0.105 % at tt, +0.015 % at ss_cold and +0.115 % at ff_hot,
so the DAC meets its budget and the excess comes from the integrator. The precharge injection shows up
only as a polarity asymmetry (alpha_step_pct about 0.2 %), which the offset bench counts.

In the integrator the step drives about 110 mV onto the OTA input. The pair collapses one fold node,
and the second stage cuts off on the rising side. The recovery overshot, and 1 ns before the end of the
dump phase the output was still on the far side of its final value. The nulling resistor was about
1 kOhm, and at ss_cold gm5 falls with the bias current, so the zero sat too high to damp that recovery.
RZA and RZB are now 5.4 um long (about 1.47 kOhm), which changes no current and no loop gain. The first
step then read +0.28 %, +0.22 % and +0.22 % at tt, ss_cold and ff_hot, the phase margin rose by about
10 degrees at every corner, and the common-mode phase margin at ff, 1.32 V and -40 C rose from 57.5 to
65.0 degrees. More current in the fold branches and the output stage would cure the slew itself, but
costs loop gain at ff and 85 C with 1.08 V, which has 0.75 dB of margin. Seen in the dac bench at the
three corners, in copies of its deck with the switch resized, with an ideal OTA and with the OTA
variants, and in the loop bench at the three corners and the four crossings.

Power bench voided by its last measure
--------------------------------------

The code-reading lines measured VALID rise after rise until a measure failed. signoff counts a failed
measure as a failed run, so the power bench gave no figure although it had printed one. The loop is
now bounded by the time of the last rise, measured first. Seen in `signoff sim signoff/areto.toml power
--corner tt`.

Time step too small at ss_cold
------------------------------

A codes deck at ss_cold stopped with 'timestep too small' at 2.318 us, in the cycles of its second
conversion, and ngspice recorded no cause. A copy of the deck with ten times the Newton iterations per
time point (itl4 100) stopped at the same time point. With rshunt 1e10, which gives every node
10 GOhm to ground, the same deck ran through it, and the conversion, wake and power decks set it. The
leak moves the VG by about 0.01 LSB over a conversion. In the next CI run the first tt deck stopped the
same way at 1.465 us, about 5 ns after a clock edge, with rshunt set. Copies of that deck with reltol
3e-4 or with a 1 ns TMAX ran through it, so the conversion decks now take both, at about a third more
CPU time. ngspice names no node for these stops, so a setting that runs through one failing point
is no proof for the others; the CI run of the codes bench at the three corners is the check. Seen in
copies of the decks with the extracted cells of `signoff sim signoff/areto.toml codes --corner ss_cold`
and of the CI run at tt.

Reset released straight into the sequencer
------------------------------------------

RST_N reached the sequencer's flops through the reset NAND alone, so its release was not synchronised
to CLK, and a release close to a clock edge could break the flops' recovery time. Only PD's release
went through the two-flop synchroniser. RST_N now joins PD at the synchroniser's reset (an and2 of
pd_b and RST_N), so both releases reach the sequencer on the second CLK edge and the first VALID comes
35 cycles after either. Seen in the logic bench (`tclsh benches/logic.tcl`), whose reset cases release
RST_N between clock edges only; with the change the bench checks the 35-cycle wake after a reset
release too.

Integrator noise twice its budget
---------------------------------

The first run of the model bench at tt gave 52.2 dB of SNDR against the specification's 58 dB and a
cancellation gain of 6.2 dB against 15. The block decks put the OTA's output noise at each strobe at
175 uV, where the plan's budget has 70 uV, and the noise across the offset-storage capacitors at 83 uV.
The first model added the storage noise to the input with the plan's gain of five. The noise frozen on
Cos really shifts the VG for a whole conversion, so the model now adds it to the VG, where every
transfer carries it with the sign of its connection; on a near-full-scale sine that reaches the input
3.9 times over. The noise that C2 freezes when it leaves the VG is now taken from the VG noise with C2
on it (99 uV at tt), not from the output. With these the model gives 56.05 dB and 10.7 dB at tt.

A per-device breakdown of the hold noise (ngspice noise summary of the integrator noise deck at tt)
put most of it in the second stage: the current sources M6A and M6B and the nulling resistors RZA and
RZB, whose noise reaches the output between the loop's crossover and the output pole. In-band output
noise goes roughly as kT/(beta Cc) times the excess factor, so the fix needs a larger Miller capacitor
with a proportionally larger input pair, and quieter second-stage devices, without slowing the DAC
steps at ss_cold. Seen in `signoff sim signoff/areto.toml model --corner tt` and in .noise runs of
benches/integrator_noise.sp with the cells of that run.

A resizing of the OTA for noise at the same currents followed, and was taken out again (see the next
entry). The PMOS
reference unit went from 4 to 2 um (MB1, MB2, MB4), with M3 and M6 halved in width, so the fold and
output sources run at a larger Vdsat and a lower gm/I. The input pair went to 60 um, the CMFB mirror to
L = 0.4 um, Cc to 2.6 pF and the nulling resistor to 0.92 kOhm, because at 1.46 kOhm the zero sat well
below the second pole and the closed loop kept a shelf out to about 400 MHz that held most of the output
noise. The hold noise fell from 175, 137 and 216 uV to 131, 107 and 159 uV at tt, ss_cold and ff_hot.
The model then gives 56.90 dB of SNDR and 11.8 dB of cancellation gain at tt (57.11 and 56.06 dB of SNDR
at ss_cold and ff_hot), still short of the specification. The redrawn OTA passes DRC and LVS, keeps
76.1 dB of open-loop gain at ss_cold and takes 12,895 um2. The loop gain (69.3, 72.1 and 66.6 dB), the
phase margins (at least 73.8 degrees differential and 66.1 degrees common mode) and the first DAC step
(+0.19, -0.23 and +0.17 %) stay within their limits, and the first step at ss_cold is the nearest to its
limit. A larger Cc or a smaller resistor broke that step: with 4 pF the fold node slewed and the step
read -2.8 % at ss_cold, and with the first stage scaled up by half it overshot to +1.0 %. Halving the
noise at the same settling would take about four times the Cc with the fold and output currents raised
to match, well beyond the power that is left. Seen in `signoff run signoff/ota.toml` and in `signoff sim
signoff/areto.toml` runs of the loop, dac and model benches at the three corners, where the model bench
runs benches/integrator_noise.sp. The 4 pF and scaled-up trials were run on copies of the project.

DAC steps short from unsettled transfers
----------------------------------------

Every DAC step inside the converter comes out short of its weight, and the shortfall grows from the
first bit pair to the last. In one conversion of -40.5 mV at ss_cold the steps read 245.96, -121.99,
-60.97, -28.97, 14.86 and -7.28 mV against 250, -125, -62.5, -31.25, 15.63 and -7.81 (1.6 to 7 %
short), and at tt 1.0 to 4 % short. The integrator is still settling when C2's top-plate switch opens
(at ss_cold its output moves 84.6, 177.5 and 204.4 mV at 5 ns intervals before the switch opens, a time
constant of about 4 ns), and the part of the transfer still on C2's top plate leaves with C2. Because
C2 keeps the remainder that the next pair starts from, the loss compounds pair by pair, and the input
transfer, which has all of cycle 1, loses less. Decks at reltol 1e-4 and at trtol 1 moved the residues
at the strobes by less than 0.07 mV, so the simulator is not the cause.

The share and dump switches on the DAC's bottom side closed with the late phase, about 2 ns after the
top-plate switches, so the transfers had about 19.5 ns at ss_cold against the 21.5 ns that the dac
bench's ideal phases gave them. They now close with the early phase and still open with the late one
(the wide phases of the phase generator), which took 0.3 to 0.5 % off each step's shortfall at ss_cold
and brought the codes at ss_cold from 4 to 3 LSB off.
The phases bench now also measures the gap after a wide phase (1.16 ns at ff_hot). The OTA resized for
noise (previous entry) has 2.6 pF of Cc, which slows these transfers: with it the codes at ss_cold read
8 LSB off, and 5 LSB with the wide phases, against 4 LSB with the 2 pF OTA, so that resizing was taken
out again. The model settles each transfer with the loop bench's time constant but keeps what has not
settled for the next phase, so it does not show this loss, which is much of the model_agreement miss.
Letting C2 take its share of the unsettled charge when it leaves the VG, tried on the model with the
ss_cold block figures of the CI run of 4cd7b03, moved one of the eight codes by 1 LSB, because with the
OTA's time constant alone (3 to 5 ns) little is left after 23 ns; the model also needs the time
constant of the mid-rail switches, which no block bench measures yet.
More OTA current does not shorten the slow tails. On a copy with the 2.6 pF OTA and the wide phases,
twice the bias current raised the loop's unity-gain frequency at ss_cold from 26 to 44 MHz but moved no
step by more than 0.6 mV, and the conversion still read 473 against 470. The tails come from the DAC's
switches near mid-rail at ss_cold: in a share with C2's top at VCM, where no OTA is in the path, the P
side still settles with about 5 ns and leaves 3.1 mV between b1 and b2, because only the share switch's
PMOS conducts between 0.6 and 0.8 V, and in a dump C2's bottom node returns to VCM with about 4 ns.
Doubling the share, dump, VG and top-plate switches brought the conversion to 470 but moved the dac
bench's first step at ss_cold to +0.67 %, so the mid-rail switches need sizing for ss_cold (a longer
channel for a lower threshold, or a boosted drive) with the dac bench and the codes at every corner.
Seen in conversion decks at ss_cold and tt with the VG, the OTA inputs and outputs, the DAC nodes and the
drives probed, in codes decks at all three corners, and in copies of the loop and dac decks with
resized cells.

Looser simulator settings for CPU time
--------------------------------------

Two settings that cut a conversion deck's CPU time were tried on the eight inputs and rejected.
Trapezoidal integration with trtol 7 halved the time but converted -0.4497 V at ss_cold to 63 against
51 and stopped one deck with 'timestep too small'. chgtol 1e-13 cut 37 % and read codes up to 16 LSB
off at tt. The time goes to evaluating the transistor models at the edges of every half cycle (about
340 of 400 time points of a cycle fall in the 5 ns after each clock edge), and 428 of the 587
transistors sit in the phase generator and drivers. The drawn cells are now simulated from the
project's own extraction with parallel fingers merged (layout/pex.tcl), which cut the OTA from 162 to
38 transistor models and a codes deck's CPU time by 15 % at the same codes within 1 LSB. Seen in
stand-alone runs of the conversion deck at tt and ss_cold.

Comparator deck under mismatch
------------------------------

At every mismatch sample the model bench got no comparator noise, because the comparator deck strobes
at +-0.1 mV and a sample's offset keeps every such decision on one side ('no decision within the
strobe'). The model bench now centres the deck's small strobes on the sample's threshold from the
comparator threshold deck, and the mismatch samples give their SNDR. In the CI run of 4cd7b03 nine of
the ten samples gave 44.9 to 53.7 dB, well below the nominal 56.2 dB, because the OTA's residual offset
after storage reaches 1.5 to 2.4 mV in the worst samples (the plan holds the VG within 0.2 mV), and the
tenth sample's loop deck stopped with 'timestep too small'. Seen in `signoff sim signoff/areto.toml model
--corner tt --samples 2` and in that CI run.

OTA gain hot at 1.08 V with fast resistors
------------------------------------------

At slow transistors, 85 C and 1.08 V with rppd and cap_cmim at bcs, the loop bench read 57.72 dB in the
Cs transfer against 60 (`signoff sim signoff/loop_hot.toml loop`, every cell extracted). The low
resistor corner lets the bias cell deliver 12.5 uA there, against 9.7 uA with wcs passives and 10.1 uA
at tt. The 0.7/1 um cascode gate diode MB7 then wanted about 0.98 V, so vcp fell to 0.10 V, its sink
MB6 went into triode, and the fold node sat at 0.75 V, 0.24 V above the first stage's output. The PMOS
cascode M4 kept 7 mV above its Vdsat, and its gm/gds of 12 halved the first stage's output resistance.
The crossings table had paired slow and hot transistors only with wcs passives, where the bias current
is lowest, and the OTA's own row runs at an ideal 10 uA, so neither showed it.

MB7 is now 1.2 um wide, which lifts vcp to 0.19 V at that crossing, and M4A and M4B are 36/0.3 um
instead of 24/0.5 um, whose lower Vdsat hands the fold node's higher level back to M3 as margin. A wider
MB7 alone (1.0 um) gave 60.5 dB, and 1.4 to 2.0 um with a wider M4 left M3 under 40 mV above its Vdsat
at ss_cold (schematic OTA in the loop bench and its operating point). The first choice, M4 at 48/0.5
um, gave 63.1 dB extracted, but in the CI run of af64d41 it raised the integrator's hold noise at
ff_hot from 216 to 224 uV, so the model's SNDR there fell from 55.12 to 55.03 dB and the cancellation
gain from 9.66 to 9.58 dB. It also made the first DAC step 0.02 to 0.06 % larger and took ff_cold_wcs
to +0.31 %. At 36/0.3 um the cascode has less than half the gate area of 48/0.5 um, and the
integrator noise deck at ff_hot with the schematic OTA gave 213 uV of hold noise, 98 uV across the
storage capacitors and 130 uV on the VG with C2 on it, each at or below the figure before the change.
The loop bench now reads 61.7 dB at ss_hot_bcs and 63.0 dB at ff_hot_low, where it read 60.8 dB. In
the transfer copy's operating point (schematic OTA) M3 keeps at least 52 mV and M4 at least 62 mV
above its Vdsat at the three corners, ss_hot_bcs, ss_cold_bcs and ff_cold_wcs, and the CMFB's mirror
output MCA, at the same fold node, 39 mV at ss_cold. Seen in
`make crossings` with ss_hot_bcs added, in `signoff sim signoff/areto.toml model --corner ff_hot`
(55.12 dB, 9.70 dB) and in the CI runs named in the README.

Simulator stops after the cascode change
----------------------------------------

In the CI run of f8f28d8, the first after the OTA's cascode change, two decks stopped with
'timestep too small'. The loop deck stopped at the first time step of its storage transient in
mismatch sample 7 at tt (node xbias.vn), after its AC runs had given their figures, so the model bench
had no figures for that sample. With the cascode gate's first guess removed the sample ran, but the
crossing ss_cold_bcs then lost the transient's operating point. With KLU in place of the sparse
solver the deck ran through the ten samples at tt, the three corners and the five crossings, with the
same figures as the sparse solver wherever that one ran. The power deck at tt stopped at 2.77 us,
in the second conversion, with no cause recorded. Copies of it with reltol 5e-4, with xtrtol 1 or
with a 0.5 ns TMAX each ran through and gave 1.077 mW, and the power deck now takes the 0.5 ns TMAX,
the cheapest of the three. As with the earlier stops, a setting that runs through one failing point
is no proof for the others, and the CI run is the check.
