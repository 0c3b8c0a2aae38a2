Areto datasheet
===============

Areto is a 10-bit, 1 MS/s fully differential SAR ADC macro for IHP SG13G2. The input is sampled on Cs
and moved onto the integrating capacitor Cf of a two-stage OTA, so the integrator output holds the
residue. A two-capacitor DAC (C1 and C2, 3 pF each) then adds or subtracts binary fractions of one
reference charge, and a StrongARM comparator decides the sign of the residue before every step. Only C2
ever faces the virtual ground. Whether a step adds or subtracts is set by connecting C2's top plate
in-line or crossed to the two VG nodes, so a C1/C2 mismatch gives no code-dependent error to first order.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VINP, VINN
     - analog in
     - VCM plus or minus 0.25 V at full scale, 1.0 V peak-to-peak differential
   * - VREFP, VREFN, VCM
     - analog in
     - 1.05 V, 0.05 V and 0.55 V from the bench reference
   * - CLK
     - in
     - 20 MHz conversion clock
   * - RST_N
     - in
     - asynchronous reset, active low
   * - PD
     - in
     - power-down, active high; the clock may keep running
   * - DATA[9:0]
     - out
     - offset-binary code, loaded in cycle 17
   * - VALID
     - out
     - high for one clock cycle when DATA is loaded

Operation
---------

A conversion takes 20 clock cycles. During cycles 17 to 0 the integrator is reset with its offset stored
on series capacitors at the OTA inputs, C2 is precharged to VREFP or VREFN with its top plate at VCM, C1
is emptied, and Cs tracks the input. Cs is sampled at the end of cycle 0, when its top-plate switch opens
first. In cycle 1 the bottom plates of Cs are shorted and the tops go onto the VG, so the residue becomes
the input. Cycles 2 to 16 hold five bit pairs of three cycles each and one redundant decision after the
third pair. The comparator strobes at the start of phi1 and its latch holds the decision until the next
strobe. In cycle 17 DATA is loaded with the offset-binary sum of the ten bits plus the redundant decision
times 4 LSB, clipped to 0 and 1023, and VALID is high for that cycle.

After PD is released, or after reset, the sequencer waits 12 cycles while the bias settles and then
starts a conversion at cycle 17, so the first VALID comes 35 cycles after the release. PD acts at once,
even with the clock stopped, and only its release is synchronised to CLK.

Every switch on C2's top plate, on the VG or on a top plate of Cs opens about 1 ns before the switches on
the bottom side of the same capacitor. The charge that reaches the integrator is then fixed before any
signal-dependent channel charge is released.

Performance
-----------

The figures come from `signoff run signoff/areto.toml` in the clean-clone CI run of 2026-12-21 that the
README names. The DAC, the OTA and the feedback cell are simulated from their Magic extraction, the
other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Code error over eight DC inputs (LSB)
     - 2
     - 4
     - 2
     - at most 2
   * - Active power at 1 MS/s, supply and references (mW)
     - 1.07
     -
     -
     - at most 1.8
   * - Power-down current, clock running (uA)
     -
     -
     - 4.70
     - at most 10
   * - Power-down release to first valid code (us)
     - 1.75
     - 1.76
     - 1.75
     - at most 2
   * - Input-referred offset before trim, 3 sigma of 30 samples (mV)
     - 8.3
     -
     -
     - at most 10 (stretch)
   * - OTA loop gain in the integrator (dB)
     - 68.7
     - 71.3
     - 65.9
     - at least 60
   * - OTA phase margin, differential and common mode (deg)
     - 84.9, 68.0
     - 80.8, 72.1
     - 86.6, 67.2
     - at least 60
   * - Bias settling from release or supply ramp (us)
     - 0.091
     - 0.096
     - 0.087
     - at most 0.5

The power-down current leaves out the sequencer's own leakage, because the sequencer runs as RTL in the
simulation. The offset is the sum of block decks (front end with the first DAC pair, and the comparator)
for each mismatch sample, not a whole-converter run.
