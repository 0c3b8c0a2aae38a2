Crossings of the ranges
=======================

The locked corners pair slow transistors with cold, low supply and slow passives, and fast transistors
with hot, high supply and fast passives. The specification's ranges allow other pairings, so each
block's shortest bench was run once, outside CI, at five crossings:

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
   * - ss_hot_bcs
     - ss
     - 1.08
     - 85
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32
     - -40
     - wcs

The runs use the project's own cells, benches and rows with these corners in place of the locked ones,
so each figure is held to the same limit as in CI. `make crossings` (scripts/crossings.tcl) writes the
configuration under build/crossings and runs the benches there. The table below is from that command
on 2026-12-22 on the tree of commit f8f28d8, with every analog leaf cell (sampler, DAC, OTA, feedback
cell, CMFB, comparator and bias) simulated from the project's own extraction (build/pex). It took 10.1
CPU-minutes by the script's own count of its children's CPU time.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_bcs
     - ff_hot_low
     - ss_hot
     - ss_hot_bcs
     - ff_cold_wcs
   * - track_resistance (at most 1400 ohm)
     - 1099
     - 431
     - 794
     - 785
     - 173
   * - comparator_noise (at most 80 uV)
     - 36.2
     - 60.7
     - 51.9
     - 55.9
     - 38.8
   * - comparator_decision (at most 5 ns)
     - 3.39
     - 1.61
     - 3.24
     - 2.89
     - 1.58
   * - non_overlap (at least 1 ns)
     - 1.63
     - 1.28
     - 2.01
     - 1.50
     - 1.60
   * - bias_startup (at most 0.5 us)
     - 0.102
     - 0.077
     - 0.090
     - 0.129
     - 0.115
   * - loop_gain (at least 60 dB)
     - 69.2
     - 63.0
     - 64.4
     - 61.7
     - 73.3
   * - phase_margin (at least 60 deg)
     - 78.2
     - 85.9
     - 88.3
     - 84.8
     - 86.9
   * - cm_phase_margin (at least 60 deg)
     - 69.8
     - 70.8
     - 76.8
     - 72.1
     - 67.2
   * - dac_first_step (within 0.3 %)
     - +0.06
     - +0.12
     - -0.19
     - +0.01
     - +0.28
   * - dac_alpha, one nominal run (within 1 %)
     - +0.148
     - -0.069
     - +0.092
     - +0.109
     - +0.001
   * - ota_gain (at least 66.4 dB)
     - 75.6
     - 72.5
     - 71.5
     - 71.5
     - 80.3
   * - share_ratio (0.49 to 0.51)
     - 0.5014
     - 0.5014
     - 0.5011
     - 0.5014
     - 0.4993
   * - reset_residual (at most 67 mV)
     - 32.4
     - 4.7
     - 36.0
     - 23.9
     - 0.2
   * - sample_offset (at most 0.488 mV)
     - 0.0006
     - 0.0017
     - 0.0000
     - 0.0002
     - 0.0014
   * - decision_time (at most 5 ns)
     - 3.39
     - 1.60
     - 3.23
     - 2.88
     - 1.58
   * - bias_power (at most 50 uW)
     - 16.5
     - 28.7
     - 20.6
     - 26.9
     - 19.4
   * - cm_settle (at most 0.6 us)
     - 0.314
     - 0.287
     - 0.294
     - 0.292
     - 0.285

Every row meets its limit at the five crossings. The first DAC step has the least margin, at
ff_cold_wcs (+0.28 %), and its spread over the crossings (-0.19 to +0.28 %) takes most of its 0.6 %
window. The loop gain is lowest at ss_hot_bcs (61.7 dB), where the bias cell gives its largest
current at the low supply. The non_overlap row also covers the wide phases.

The loop bench at ss_hot_bcs also runs in CI, in its own configuration (signoff/loop_hot.toml), with the
specification's loop gain, phase margin and common-mode phase margin limits. The design failures keep
what the earlier runs of this table found and how each was mended.
