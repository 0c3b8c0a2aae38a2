Design review
=============

The plan was reviewed before design work by reading it against the requirements and by working small
charge-level cases through it. A second set of cases came later from a reading of the plan alone. Each
line below gives the failing case, how bad it is, what was done, and the test or run in this project
that covers it now. Where nothing covers it yet, the line says so and the item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Step b used the old s1 because decisions were registered on the rising edge, and s1 raced its
       enable through the non-overlap gap (code 512 instead of 665 at +150 mV).
     - blocks the design
     - The comparator strobes at the start of phi1 and its SR latch output is gated with the phase
       in the drivers, so a data-dependent drive only moves while its phase is low.
     - codes bench at every corner; the logic bench checks that no enable moves while its phase is
       high
   * - OTA offset leaves C times Vos on the integrator at every transfer, through different
       capacitances on the two branches of step a (3 missing codes at 0.5 mV).
     - blocks the design
     - Input offset storage in the integrator. Cf stays in place during reset, so it ends holding the
       offset, which becomes a constant input-referred offset.
     - loop bench prints the stored residual at the VG (vg_residual_mv) at every corner; offset bench
       over 30 mismatch samples; model bench with each sample's residue offset (sndr_mismatch)
   * - C2 precharged across the references carried a top-plate charge onto the VG, and the floating
       bottom node gave a gain error.
     - breaks codes_tt
     - VCM = 0.55 V with VREFP = 1.05 V and VREFN = 0.05 V, C2's top precharged to VCM. The bottom
       nodes carry dummy junctions so b1 and b2 see the same parasitic.
     - codes bench with inputs at 0.9 of full scale on both sides; dac bench (first step, share
       ratio and bottom-node capacitances) at every corner and the DAC's own share_ratio row
   * - Mismatch entering after each pair's first decision left a wide code at mid-scale and no margin
       on the cancellation row.
     - breaks cancel_gain
     - One redundant decision after pair 3, weight 4 LSB, taken by a share of C2 with C1 on the VG.
     - the logic bench checks the code arithmetic with the redundant step; model bench prints
       cancel_gain_db at every corner
   * - One VG common mode gave an input pair no headroom at ss_cold.
     - blocks the design
     - Offset storage decouples the OTA input level from the VG. The OTA is a folded cascode with an
       NMOS pair at L = 0.5 um, which still works at 0.55 V common mode at ss_cold.
     - loop bench at every corner, including the storage connection
   * - Transmission gates near mid-rail are nearly off at ss_cold.
     - breaks codes at ss_cold
     - Cs tracks for 19 cycles. Mid-rail switches use L = 0.3 um for the lower threshold.
     - sampler bench prints the tracking resistance over the input range at every corner
   * - The phase generator toggles in power-down and draws 15 uA at ff_hot.
     - breaks pd_current
     - A clock gate at the CLK entry, enabled by the synchronised PD.
     - pd bench at ff_hot with the clock running
   * - The noise budget left out the OTA.
     - margin of sndr and cancel_gain
     - Budget with the OTA terms, Cc of 2 pF, Cs = Cf = 6 pF, C1 = C2 = 3 pF.
     - model bench, fed by the integrator noise deck (.noise of the OTA in hold, with C2 on the VG
       and in the storage connection) and the comparator bench
   * - One transistor-level conversion costs minutes of CPU.
     - CI misses its aim
     - One conversion per deck, the eight decks run side by side.
     - the README records the measured time of one conversion deck and of a whole CI run

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 30 32

   * - Failing case
     - Severity
     - Resolution
     - Covered by
   * - Sequencer enables change on the CLK edge that starts phi1. With clock-tree and flop delay
       beyond the non-overlap gap, an old share enable would still be high when phi1 rises.
     - breaks codes
     - Fixed. phi1-group enables are registered on the falling edge and phi2-group enables on the
       rising edge. The sequencer is clocked from the late phi1 delayed by about 0.4 ns, so every
       enable moves only after the late phase it gates has fallen. The flow's constraints hold
       every enable steady from its launching edge to 5 ns before its phase rises again.
     - logic bench (no enable moves while its phase is high); the flow bench's setup and hold slack
       at the slow and fast corners. The routed clock-to-enable delays of 0.33 to 1.09 ns from the
       flow's timing are not simulated with the phase generator, which stays in signoff/pending.
   * - Noise frozen on the offset-storage capacitors is carried into every transfer, about five
       times over.
     - margin of sndr and cancel_gain
     - Carried by the model. The noise across the storage capacitors (83 uV at tt from .noise)
       moves the VG for a whole conversion, and every transfer through the VG carries it with the
       sign of its connection. On a near-full-scale sine it reaches the input 3.9 times over. With
       the OTA's output noise, about twice its budget, it keeps sndr and cancel_gain below their
       limits, which stand in signoff/pending.
     - model bench at every corner and mismatch sample (integrator noise deck)
   * - The power rows leave out the sequencer, which runs in Icarus and draws no current.
     - can hide a miss of pd_current
     - The pd bench runs the routed sequencer as kit cells, so pd_current counts its leakage. The
       power bench still runs the RTL, because the routed netlist as transistors cost 40 CPU-minutes
       for 2.26 us of simulation on its own.
     - pd bench at ff_hot; the power row's part stays in signoff/pending
   * - CLK stops as PD rises, so the logic never sees the power-down and wakes with a false VALID.
     - first code after wake-up wrong
     - Handled by the design. PD and RST_N reset the synchroniser flops asynchronously and the NAND
       of the synchronised run signal and RST_N resets the sequencer at once, with only the release
       synchronised to CLK.
     - wake bench, with a second release after CLK was stopped in mid-conversion; logic bench with
       the clock stopped before PD is clocked in, PD raised in every cycle and reset mid-conversion

Review of the first converter on transistors
--------------------------------------------

The converter as it first landed was read again with its netlists, benches and waveforms, and a few
short block runs at ss_cold and ff_hot. Its cases continue the numbering of the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 28 10 30 32

   * - Failing case
     - Severity
     - Resolution
     - Covered by
   * - 10: a failed measure could print a plausible figure (the loop bench's crossing frequency, the
       comparator's integration time).
     - a figure that means nothing
     - Every measured value in the loop, comparator, sampler, startup and phases benches is preset
       to a value it cannot take and checked; the bench prints no figure and quits on a miss.
     - tests/test_benches.tcl runs each bench on a deck where the crossing or settling point cannot
       be found and requires a failed run with no figure
   * - 11: the N-side b2v switch leaks about 55 nA into the floating b2n at ff_hot, a DAC gain error
       of about -0.13 %.
     - costs margin
     - Measured rather than changed. The dac bench's first step at ff_hot, against the sampled
       input and with the leak in it, is +0.22 % in the CI run against the 0.3 % gain budget.
     - dac bench, row dac_first_step at every corner; codes at ff_hot with the inputs at 0.9 of full
       scale
   * - 12: the mid-rail switches are worst near 0.60 V at ss_cold; the VG reset had 3.8 kOhm and
       let 0.6 % of the previous state through.
     - costs margin
     - The storage switch is 1.0 kOhm and the reset 1.7 kOhm worst over 0.30 to 0.80 V at ss_cold
       (the reset stays above 1 kOhm for the storage loop's phase margin, see the design failures).
       The integrator comment is gone with the level it was in.
     - row track_resistance (sampler, 0.30 to 0.80 V); row reset_residual of the feedback leaf; in each
       codes deck every input after the first follows a larger one of the other sign, and the first
       deck converts -0.4497 V right after 0.4497 V
   * - 13: the start-up bench loaded the bias with 0.1 pF instead of the OTA's 1.1 pF of mirror gates.
     - a figure that is not the circuit's
     - The bench loads ib with a diode copy of MB1 and the gates of the OTA's PMOS mirrors. Settling
       stays below 0.1 us, because it is set by the injector's overshoot.
     - row bias_startup at every corner
   * - 14: Cf, the storage capacitors and their switches sat in a hand-written level that no
       extraction sees.
     - extracted rows leave out the VG
     - They form the leaf cell feedback, drawn in Magic with its own sign-off. The VG route between
       the sampler, the DAC and the leaf keeps its wire estimate in the core level.
     - signoff/feedback.toml (DRC, LVS, reset_residual); the route stays in signoff/pending
   * - 15: the comparator decided residues of about 0.5 mV wrongly inside the converter.
     - costs margin
     - The inputs were steady over the 5 ns after the strobe, and a replay of the saved inputs,
       clock and supply decided correctly. The cause was ngspice's time-step control (trtol 7 at
       reltol 1e-3), not the circuit, so the converter decks run with trtol 2.
     - scripts/waveform.tcl keeps the comparator inputs and c_clk; codes at every corner
   * - 16: the wake deck stopped with 'timestep too small' at ss_cold after the clock was stopped
       through an ideal switch.
     - the row had no value at ss_cold
     - The clock is two pulse sources in series behind the same 50 Ohm, the first with a pulse count
       and the second delayed to the restart, so nothing switches in the source.
     - row wake_time at every corner
   * - 17: one conversion deck cost 8.7 CPU-minutes and CI 365 CPU-minutes.
     - CI cannot carry the rest
     - Still open. Decks start in power-down from an initial state, convert four inputs back to
       back, use KLU and a phase generator with RC delays, and save only the probed nodes. The
       extraction took back what that saved. The decks now share one setting (reltol 1e-3, trtol 2,
       rshunt, a 1 ns TMAX for the codes and power decks), which costs a third less than reltol
       3e-4 and gave the same codes at ss_cold. About 90 % of the time goes to evaluating the PSP
       models, and most transistors sit in the phase generator, so CI stays over its CPU budget
       (see the README).
     - the README's CPU section, from a clean-clone run; listed in signoff/pending
   * - 18: at ss_cold the codes read 4 LSB off.
     - breaks codes at ss_cold
     - Partly the simulator (case 15). The rest is the integrator: a DAC step collapses one fold
       node of the OTA, and with the bias at 55 % the recovery overshot past the end of the dump
       phase, so the first step read 0.43 % large. A longer nulling resistor (about 1.47 kOhm)
       damps the recovery without changing any current; the bias was kept after a larger one cost
       loop gain at ff_hot. The DAC steps inside the converter fall short because each transfer
       is still settling when C2's top-plate switch opens, and the loss compounds through the
       remainder that C2 carries to the next pair. The slow tails come from the DAC's mid-rail
       switches at ss_cold, not from the OTA's current. The share and dump switches now close with
       the early phase, which brought the codes at ss_cold from 4 to 3 LSB. Still open: the
       mid-rail switches need sizing for ss_cold, and the model does not yet lose the unsettled
       charge with C2.
     - row dac_first_step at every corner (against the sampled input); row non_overlap also over
       the wide phases; codes at ss_cold, listed in signoff/pending while it misses
   * - 19: ngspice lowercases the d_cosim path, so a clone under a path with capitals loaded no
       sequencer and some decks hung.
     - a first make fails or hangs
     - Every deck loads the sequencer through a link in its run folder and stops when the link does
       not resolve.
     - tests/test_capitals.tcl copies the project under a path with capitals, runs a short deck with
       the sequencer and runs it again with the sequencer missing

Found during design
-------------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 30 32

   * - Failing case
     - Severity
     - Resolution
     - Covered by
   * - The plan opens the switch on C2's bottom side before its VG switch. In a share with C2 on the
       VG, the share switch then returns its channel charge through C2 into the integrator, at 0.8 V
       on the P side and 0.3 V on the N side, so it does not cancel. The first step of an input
       below mid-scale came out 1 mV short, and the input at -40.5 mV read 3 LSB low.
     - breaks codes_tt
     - Every switch on C2's top plate or on the VG runs on the early phase, the bottom-side switches
       on the late one, as in bottom-plate sampling. The same DAC run then moved the residue within
       0.05 mV of the ideal on the first step of either sign.
     - codes bench; the stand-alone logic deck prints the lead of the VG switch over the share switch
   * - Slow transistors, 85 C, 1.08 V, bcs passives: 12.5 uA of bias drops the OTA's PMOS cascode out
       of saturation, loop gain 57.7 dB.
     - breaks loop_gain
     - Wider cascode gate diode and cascode, 61.7 dB.
     - loop bench in signoff/loop_hot.toml at that crossing
