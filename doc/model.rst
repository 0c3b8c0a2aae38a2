Real-number model
=================

The model converts with the sequencer RTL itself. ``areto_core`` (model/areto_core.sv) is a
real-number SystemVerilog module that takes the sequencer's phi1 and phi2 enables and applies each
phase's charge operation to a few state variables, with the same gating by the comparator latch that
the switch drivers apply. ``model_top`` (model/model_top.sv) joins it to the sequencer with a 20 MHz
clock and a reset, feeds a coherent sine or a list of DC inputs, and writes one code per VALID. A
4096-conversion record takes a few CPU-seconds in Icarus (see the results).

We use it for the figures that are too long or too statistical for transistors: SNDR with the block
figures of a corner, the cancellation gain at an imposed mismatch, linearity and spectra. Its noise
terms are estimates from .noise runs of the blocks, because ngspice devices are silent in a transient
and there is no periodic noise analysis.

Ports and plusargs
------------------

.. list-table::
   :header-rows: 1

   * - Port of areto_core
     - Direction
     - Description
   * - clk
     - in
     - sequencer clock, phi1 while high, phi2 while low
   * - phase1[5:0]
     - in
     - RST TRK XF STB C1R SHA, steady while clk is high
   * - phase2[6:0]
     - in
     - RST TRK XF DMP DMX SHB SHR, steady while clk is low
   * - vin
     - in (real)
     - differential input in volts, read at the rising clk edge that ends cycle 0
   * - q
     - out
     - latched decision, 1 when the residue is positive, held from one strobe to the next

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Read by
     - Meaning
   * - +model_params=PATH
     - core
     - parameter file, one ``name value`` per line, ``#`` starts a comment. A missing file, an
       unknown name or a line that does not parse stops the run with $fatal. Without it every
       parameter keeps its default.
   * - +model_seed=N
     - core
     - seed of every noise source (default 1), each source with its own seed variable
   * - +reference=1
     - core
     - capacitor-swap reference in place of the cancellation sequence
   * - +mode=sine or dc
     - top
     - coherent sine (default) or the inputs of +inputs=FILE, one voltage per line
   * - +samples=N, +cycles=M, +amplitude_dbfs=A
     - top
     - sine record: 4096 conversions, M periods (default the odd number nearest N/10, so about
       100 kHz), -0.5 dBFS. M must share no factor with N.
   * - +codes=FILE
     - top
     - output, one code per line, one line per VALID. The run ends after the last input's code.

Full scale is 1.0 V peak-to-peak differential, so 0 dBFS is a sine of 0.5 V amplitude and the ideal
code of an input v is floor(1024 v + 512), clipped to 0 and 1023.

How a conversion is modelled
----------------------------

Every voltage is differential. The state is the residue r (the integrator output, with the sign of
the input), the bottom-plate voltages v1 and v2 of C1 and C2 against VCM, and the top-plate voltage
t2 of C2 in its own orientation (0 at VCM, +Vos in-line on the VG, -Vos crossed). Vos is the VG's
offset for the conversion: the OTA's residual offset after offset storage plus the noise that storage
froze on Cos, drawn once a conversion. C1's top plate never leaves VCM. Because every transfer through
the VG carries Vos with the sign of its connection, the storage noise reaches the input about 3.9
times over on a near-full-scale sine (a 0.1 mV storage noise alone gives 56.9 dB, from
``tclsh scripts/model.tcl sndr`` on a file holding only ``storage_noise_v 0.1e-3``).

**Sampling and input transfer.** At the rising edge that ends cycle 0 Cs takes

.. code-block:: text

   s = vin + input_offset_v + n_kTCs,  n_kTCs ~ sqrt(2 k T / Cs)
   Vos = ota_offset_v + n_storage,  n_storage ~ storage_noise_v   (one draw per conversion)

The model bench takes both offsets from the dac bench's zero input: Vos is the VG difference right
after the input transfer, and input_offset_v is the rest of the residue there, (Cf / Cs) r - Vos. The
two differ in effect. An input offset only shifts every code, while Vos rides on every transfer with
the sign of its connection.

In cycle 1 the Cf reset has just ended, so r starts from the reset noise n_reset ~ sqrt(2 k T / Cf)
(when reset_noise is 1), and the transfer adds ``Cs (s + Vos) / Cf``.

**Finite gain and settling.** Every step is passed through the integrator. With Cvg the capacitance on
the VG in that phase and beta = Cf / (Cf + Cvg), a step of ideal size dV becomes

.. code-block:: text

   dV' = dV / (1 + (Cf + Cvg) / (A Cf)) = dV / (1 + 1 / (A beta))

and settles over t = phase_ns - gap_ns with tau = ota_tau_ns * beta_in / beta, beta_in being the
input transfer's Cf / (Cf + Cs + cvg). The OTA slews at ota_slew_v_per_ns until the step left is
SR * tau, then settles exponentially:

.. code-block:: text

   t_slew = |dV'| / SR - tau
   error  = |dV'| exp(-t / tau)                 if t_slew <= 0
          = |dV'| - SR t                         if t <= t_slew
          = SR tau exp(-(t - t_slew) / tau)      otherwise

The part that has not settled when the plates leave the VG is lost. In the phi2 of cycle 1 Cs is still
on the VG and the transfer keeps settling towards the same target.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cvg
   * - input transfer
     - Cs + cvg
   * - C2 dumped through the VG
     - C2 + cvg
   * - C2 on the VG during a share
     - C2 in series with (C1 + Cb1 + Cb2), plus cvg

**The two-capacitor DAC.** The reset phases precharge C2 (v2 = VREFP - VREFN, t2 = 0) and empty C1.
At the start of a phase C2's top plate moves while its bottom node floats, so the bottom follows:

.. code-block:: text

   v2 += C2 (t2_new - t2) / (C2 + Cb2)

Then the bottom-side switches act. A share sets both bottoms to
``((C1 + Cb1) v1 + (C2 + Cb2) v2) / (C1 + Cb1 + C2 + Cb2)``, a dump sets v2 = 0 and a C1 reset sets
v1 = 0. When C2's top is on the VG, its top-plate charge seen from the VG is ``o C2 (t2 - v2)``, with
o = +1 in-line and -1 crossed, and the change of that charge over the phase reaches Cf:

.. code-block:: text

   dV = ([o C2 (t2 - v2)] after - [o C2 (t2 - v2)] before) / Cf

With Vos = 0 this is the ideal charge model of the sequencer's own testbench. With Vos it gives
C2 Vos on every dump and a smaller, shared error on every share, which is the build-up that offset
storage is there to stop. The latch q selects C2's connection as the drivers do:

.. list-table::
   :header-rows: 1

   * - Enable
     - q = 1
     - q = 0
   * - SHA (phi1)
     - top at VCM, share
     - in-line, share
   * - DMP (phi2)
     - crossed, dump
     - top at VCM, dump (C2 reset)
   * - DMX (phi2)
     - crossed, dump
     - in-line, dump
   * - SHB (phi2)
     - in-line, share
     - crossed, share
   * - SHR (phi2)
     - crossed, share
     - in-line, share

**Comparator.** At each strobe, the start of a phi1 with STB,

.. code-block:: text

   q = r + comparator_offset_v + n_ota + n_comparator > 0

with fresh draws n_ota ~ ota_noise_v and n_comparator ~ comparator_noise_v. A threshold measured on
the comparator enters as comparator_offset_v = -threshold.

**Noise frozen by the DAC.** Each time C2 leaves the VG a draw is added to r. The conversion's DAC
switch noise is switch_noise_factor kT C2 per side, and the OTA noise frozen with the plates is
ota_frozen_noise_v input-referred, both spread evenly over the ten transfers a conversion makes:

.. code-block:: text

   n_switch ~ sqrt(2 switch_noise_factor k T C2 / 10) / Cf
   n_frozen ~ ota_frozen_noise_v / sqrt(10)

The switch ``noise`` multiplies every noise source, so ``noise 0`` gives the noise-free codes that the
model_agreement row compares with the transistors. The draws are made either way, so a seed gives the
same stream with or without noise.

Reference sequence
------------------

With +reference=1 the same strobes drive the capacitor-swap reference of the architecture's conversion
sequence. After each decision, at the phase where the cancellation sequence would move charge, the
held charge is shared between C1 and C2. A subtraction then dumps C2 through the VG in its fixed
subtracting orientation, an addition dumps C1 in its fixed adding orientation, and the other capacitor
keeps the remainder. C1R and the in-line or crossed choice are not used. The reference has no way to
repeat a weight, so its redundant step after the third pair is an ideal copy of half the held charge.
That keeps the sequencer's code arithmetic, and the reference's mismatch errors all come from its ten
bits.

Parameters
----------

Parameters not in the file keep the default, which describes an ideal converter. The sign-off bench
fills them from the block decks of each corner.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Default
     - Meaning
   * - temp_k
     - K
     - 0
     - temperature of every kT/C term (0 turns them off)
   * - cs, cf
     - F
     - 6e-12
     - sampling and integrating capacitors, per side
   * - c1, c2
     - F
     - 3e-12
     - DAC capacitors, per side, alpha = (c2 - c1) / (c2 + c1)
   * - cb1, cb2
     - F
     - 0
     - bottom-node parasitics of C1 and C2
   * - cvg
     - F
     - 0
     - VG capacitance besides the switched plates (OTA input through Cos, wiring)
   * - vref_v
     - V
     - 1.0
     - VREFP - VREFN, the precharge of C2 (extra name)
   * - ota_gain_db
     - dB
     - 200
     - OTA open-loop gain A
   * - ota_tau_ns
     - ns
     - 0
     - 1 / (2 pi f_c), f_c the loop's crossover in the input transfer; 0 settles fully
   * - ota_slew_v_per_ns
     - V/ns
     - 1e9
     - differential output slew rate
   * - ota_offset_v
     - V
     - 0
     - residual offset at the VG after offset storage
   * - input_offset_v
     - V
     - 0
     - offset added once to the sampled input (the sampler's and the reset's charge injection)
   * - ota_noise_v
     - V rms
     - 0
     - OTA noise seen by the comparator at each strobe, input-referred
   * - ota_frozen_noise_v
     - V rms
     - 0
     - OTA noise frozen when plates leave the VG, per conversion, input-referred (extra name)
   * - storage_noise_v
     - V rms
     - 0
     - noise frozen across the offset-storage capacitors, which moves the VG for a conversion
   * - switch_noise_factor
     - 
     - 17
     - DAC switch noise of a conversion in units of kT C2 per side
   * - reset_noise
     - 0 or 1
     - 1
     - Cf reset noise on or off
   * - comparator_offset_v
     - V
     - 0
     - added to the residue at each strobe
   * - comparator_noise_v
     - V rms
     - 0
     - comparator input noise at each strobe
   * - phase_ns, gap_ns
     - ns
     - 25, 1
     - phase length and the part of it lost to non-overlap
   * - noise
     - 0 or 1
     - 1
     - multiplies every noise source

tests/cases/model_budget_noise.params holds the architecture's noise budget at 85 C with every other
figure ideal: kT/Cs 0.04 mV, DAC switch events 0.12 mV, frozen OTA noise 0.08 mV, OTA noise at the
strobes 0.07 mV and comparator 0.08 mV, 0.18 mV in all.

Runner
------

scripts/model.tcl holds the procedures (namespace ``model``) and a command line. Each command compiles
the model once into its folder (``-folder``, default build/model) and prints its figures.

.. code-block:: text

   tclsh scripts/model.tcl sndr PARAMS_FILE ?options?           sndr_db = X
   tclsh scripts/model.tcl cancel PARAMS_FILE ?options?         sequence_sndr_db, reference_sndr_db, cancel_gain_db
   tclsh scripts/model.tcl codes PARAMS_FILE INPUTS ?options?   input, model code, ideal code per line
   tclsh scripts/model.tcl records PARAMS_FILE ?options?        ramp linearity, spectrum, SNDR against alpha

   options: -samples N -cycles M -amplitude DBFS -cancel_amplitude DBFS -seed N -reference 0|1
            -folder DIR -points N

SNDR is the power of a sine fitted at the known frequency (a cos + b sin + c, least squares) over the
mean square of what it leaves. ``cancel`` sets c1 = c (1 - 0.01) and c2 = c (1 + 0.01), with c the mean
of the file's c1 and c2, and converts the same sine with the sequence and with the reference. It uses
0.99 of full scale (-0.0873 dBFS), where the architecture defines the cancellation figures. Note that
C2 grows by 1 %, so the DAC's full scale does too, and the sequence reads 1 % low in gain. The
reference's SNDR rises as the amplitude falls, so the gain depends on this choice (see the results).

``make model`` compiles the model, ``make test-model`` runs tests/test_model.tcl and
``make model-records`` writes the records under build/model/records with MODEL_PARAMS, by default the
parameters that the model bench wrote in the last sign-off run at tt (``make model-records
MODEL_PARAMS=tests/cases/model_budget_noise.params`` gives the plan's budget): linearity.txt from a
ramp of 64 points per code, spectrum.txt and alpha_sweep.txt.

Results
-------

Each figure below was printed by the command in its row, on this machine with Icarus 13, seed 1 unless
the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Case
     - Figure
     - Command
   * - ideal parameters, the eight DC inputs of the codes bench
     - every code equal to the ideal code
     - ``tclsh scripts/model.tcl codes tests/cases/model_ideal.params tests/cases/eight_inputs.txt``
   * - ideal parameters, -0.5 dBFS (an ideal 10-bit quantiser gives 61.46 dB)
     - SNDR 61.45 dB
     - ``tclsh scripts/model.tcl sndr tests/cases/model_ideal.params``
   * - alpha = 1 %, no noise, 0.99 of full scale
     - sequence 61.63 dB, reference 44.54 dB, gain 17.10 dB
     - ``tclsh scripts/model.tcl cancel tests/cases/model_ideal.params``
   * - the same at -0.5 dBFS
     - sequence 61.21 dB, reference 45.68 dB, gain 15.54 dB
     - ``... cancel tests/cases/model_ideal.params -cancel_amplitude -0.5``
   * - noise budget, alpha = 0, -0.5 dBFS, seeds 1, 2, 3
     - SNDR 60.01, 60.07, 60.01 dB
     - ``tclsh scripts/model.tcl sndr tests/cases/model_budget_noise.params -seed N``
   * - noise budget, alpha = 1 %, seeds 1, 2, 3
     - sequence 60.30, 60.32, 60.36 dB, reference 44.53, 44.50, 44.54 dB, gain 15.77, 15.81, 15.82 dB
     - ``tclsh scripts/model.tcl cancel tests/cases/model_budget_noise.params -seed N``
   * - noise budget, ramp of 64 points per code
     - worst DNL 0.17 LSB, worst INL 0.16 LSB, no missing code
     - ``make model-records MODEL_PARAMS=tests/cases/model_budget_noise.params`` (records.txt)
   * - noise budget, 4096-sample sine at -0.5 dBFS
     - SNDR 60.01 dB, SFDR 84.4 dB
     - the same run (spectrum.txt)
   * - noise budget, alpha 0 to 2 % in steps of 0.25 %, 0.99 of full scale
     - sequence between 59.67 and 60.44 dB, reference 60.35 dB at alpha 0 falling to 44.53 dB at 1 % and
       38.84 dB at 2 %
     - the same run (alpha_sweep.txt)
   * - CPU time of 4096 conversions
     - 3.3 to 4.2 s user
     - ``vvp -n build/model/test/model.vvp +mode=sine +codes=FILE +model_params=FILE`` under
       /usr/bin/time, ideal and budget files, two runs each

With the block figures that the model bench took at tt in the clean-clone CI run of ffc9549
(build/signoff/areto/spec/model/tt/model.params), ``make model-records`` gave a worst DNL of
0.33 LSB and INL of 0.26 LSB with no missing code, 56.28 dB of SNDR and 80.2 dB of SFDR at -0.5 dBFS,
and over alpha from 0 to 2 % at 0.99 of full scale a sequence between 56.3 and 56.7 dB against a
reference that falls from 55.5 to 39.2 dB (doc/model_alpha.png, doc/model_spectrum.png,
doc/model_linearity.png). The integrator's noise, about twice the plan's budget, holds the sequence
there.

The architecture's charge-level model gives 61.8 dB and 44.3 dB at alpha = 1 % without noise and
60.3 dB and 44.3 dB with the budget's noise. With C2 · VREF held at its nominal value in place of the
grown C2 (vref_v = 1 / 1.01), the model's sequence gives the same codes as that charge-level model for
all 4096 samples. A residual OTA offset of 0.2, 0.5 and 1 mV gave 60.72, 57.97 and 53.45 dB with
everything else ideal (``sndr`` with a file holding only ``ota_offset_v``).

What the model leaves out
-------------------------

The model has no switch resistance or charge injection, no C2 top-plate parasitic, no CMFB, no
comparator kickback and no limit on the output swing. The VG error left by incomplete settling is
dropped with the plates instead of settling in the next phase. The reference's redundant step is
ideal.
