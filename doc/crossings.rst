Crossings of the ranges
=======================

The locked corners pair slow transistors with cold, low supply and slow passives, and fast transistors
with hot, high supply and fast passives. The specification's ranges allow other pairings, so each
block's shortest bench was run once, outside CI, at four crossings:

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_cold_wcs
     - ff
     - 1.32
     - -40
     - wcs

The runs use the project's own cells, benches and rows with these corners in place of the locked ones,
so each figure is held to the same limit as in CI. `make crossings` (scripts/crossings.tcl) writes the
configuration under build/crossings and runs the benches there. The table below is from that command
on 2026-12-21 on the tree of commit fda009f, with every analog leaf cell (sampler, DAC, OTA, feedback
cell, CMFB, comparator and bias) simulated from the project's own extraction (build/pex) and the Cs
units at 22.33 um. It took 17.2 CPU-minutes by the script's own count of its children's CPU time.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_bcs
     - ff_hot_low
     - ss_hot
     - ff_cold_wcs
   * - track_resistance (at most 1400 ohm)
     - 1099
     - 431
     - 794
     - 173
   * - comparator_noise (at most 80 uV)
     - 36.2
     - 60.6
     - 51.8
     - 38.8
   * - comparator_decision (at most 5 ns)
     - 3.38
     - 1.64
     - 3.29
     - 1.58
   * - non_overlap (at least 1 ns)
     - 1.63
     - 1.28
     - 2.01
     - 1.60
   * - bias_startup (at most 0.5 us)
     - 0.102
     - 0.077
     - 0.090
     - 0.115
   * - loop_gain (at least 60 dB)
     - 69.4
     - 60.8
     - 61.9
     - 74.3
   * - phase_margin (at least 60 deg)
     - 77.2
     - 84.9
     - 87.4
     - 85.2
   * - cm_phase_margin (at least 60 deg)
     - 66.8
     - 69.2
     - 75.2
     - 64.9
   * - dac_first_step (within 0.3 %)
     - +0.05
     - +0.11
     - -0.25
     - +0.27
   * - dac_alpha, one nominal run (within 1 %)
     - +0.148
     - -0.068
     - +0.092
     - +0.001
   * - ota_gain (at least 66.4 dB)
     - 75.0
     - 71.9
     - 68.9
     - 81.2
   * - share_ratio (0.49 to 0.51)
     - 0.5014
     - 0.5014
     - 0.5011
     - 0.4993
   * - reset_residual (at most 67 mV)
     - 32.4
     - 4.7
     - 36.0
     - 0.2
   * - sample_offset (at most 0.488 mV)
     - 0.0006
     - 0.0017
     - 0.0000
     - 0.0014
   * - decision_time (at most 5 ns)
     - 3.36
     - 1.58
     - 3.20
     - 1.56
   * - bias_power (at most 50 uW)
     - 16.5
     - 28.7
     - 20.6
     - 19.4
   * - cm_settle (at most 0.6 us)
     - 0.314
     - 0.287
     - 0.294
     - 0.285

The first run of this table, before the OTA was changed, found the loop gain at 58.0 dB (ff_hot_low)
and 58.5 dB (ss_hot), the OTA's own gain at 65.6 dB (ss_hot) and the common-mode phase margin at
57.4 degrees (ff_cold_wcs). The OTA's cascode bias and the nulling resistor were mended for them (see
the design failures), and the loop, OTA and DAC rows were run again at the three locked corners.

The first DAC step missed at ff_cold_wcs (+0.36 %) in the run before the sampler was drawn. The drawn
sampler's wiring lowered the sampled input's gain, and the Cs units were then sized to centre the step
over the locked corners and the crossings together (see the design failures). Every row now meets its
limit at the four crossings, with the first step closest to its limit at ss_hot (-0.25 %) and
ff_cold_wcs (+0.27 %). The non_overlap row also covers the wide phases.
