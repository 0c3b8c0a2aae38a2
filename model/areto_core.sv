`timescale 1ns/1ps

// Real-number model of the Areto analog core: Cs sampler, two-capacitor DAC, integrator and the
// comparator with its SR latch. The sequencer's enables drive it phase by phase, gated by the
// latch as the switch drivers gate them, so the model follows the RTL's own conversion. Voltages
// are differential, and the residue is the integrator output with the sign of the input.
module areto_core (
  input  logic       clk,
  input  logic [5:0] phase1,
  input  logic [6:0] phase2,
  input  real        vin,
  output logic       q
);

  localparam real BOLTZMANN = 1.380649e-23;

  // Both sequences move charge through the VG ten times a conversion, and the DAC's switch
  // noise and the OTA noise frozen with it are spread evenly over those transfers.
  localparam int DAC_TRANSFERS = 10;
  localparam int REDUNDANT_STROBE = 7;

  // C2 top-plate connections
  localparam int FLOATING = 0;
  localparam int AT_VCM = 1;
  localparam int IN_LINE = 2;
  localparam int CROSSED = 3;

  // parameters, ideal by default
  real temp_k = 0.0;
  real cs = 6e-12;
  real cf = 6e-12;
  real c1 = 3e-12;
  real c2 = 3e-12;
  real cb1 = 0.0;
  real cb2 = 0.0;
  real cvg = 0.0;
  real vref_v = 1.0;
  real ota_gain_db = 200.0;
  real ota_tau_ns = 0.0;
  real ota_slew_v_per_ns = 1e9;
  real ota_offset_v = 0.0;
  real input_offset_v = 0.0;
  real ota_noise_v = 0.0;
  real ota_frozen_noise_v = 0.0;
  real storage_noise_v = 0.0;
  real switch_noise_factor = 17.0;
  real reset_noise = 1.0;
  real comparator_offset_v = 0.0;
  real comparator_noise_v = 0.0;
  real phase_ns = 25.0;
  real gap_ns = 1.0;
  real noise = 1.0;

  // noise sizes and loop figures derived from them
  real sampling_sigma, switch_sigma, frozen_sigma, reset_sigma, storage_sigma;
  real strobe_ota_sigma, strobe_comparator_sigma;
  real gain, transfer_beta;

  // one seed per noise source
  integer sampling_seed, switch_seed, frozen_seed, reset_seed, storage_seed;
  integer strobe_ota_seed, strobe_comparator_seed;

  // state
  real residue = 0.0;
  real target = 0.0;
  real bottom1 = 0.0;
  real bottom2 = 0.0;
  real top2 = 0.0;
  real vg = 0.0;
  logic latch = 1'b0;

  // reference sequence
  int reference = 0;
  int strobes = 0;
  logic pending = 1'b0;

  // unit Gaussian draw from the integer $dist_normal
  `define ARETO_NORMAL(seed) ($dist_normal(seed, 0, 1000000) * 1.0e-6)

  // parameter file
  function automatic string without_comment(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#")
        return line.substr(0, i - 1);
    return line;
  endfunction

  function automatic logic blank(input string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] != " " && text[i] != "\t" && text[i] != "\n" && text[i] != "\r")
        return 1'b0;
    return 1'b1;
  endfunction

  // An if chain, because Icarus 13 fails to match a string in a case statement.
  task automatic set_parameter(input string path, input int number, input string name, input real value);
    if (name == "temp_k")              temp_k = value;
    else if (name == "cs")                  cs = value;
    else if (name == "cf")                  cf = value;
    else if (name == "c1")                  c1 = value;
    else if (name == "c2")                  c2 = value;
    else if (name == "cb1")                 cb1 = value;
    else if (name == "cb2")                 cb2 = value;
    else if (name == "cvg")                 cvg = value;
    else if (name == "vref_v")              vref_v = value;
    else if (name == "ota_gain_db")         ota_gain_db = value;
    else if (name == "ota_tau_ns")          ota_tau_ns = value;
    else if (name == "ota_slew_v_per_ns")   ota_slew_v_per_ns = value;
    else if (name == "ota_offset_v")        ota_offset_v = value;
    else if (name == "input_offset_v")      input_offset_v = value;
    else if (name == "ota_noise_v")         ota_noise_v = value;
    else if (name == "ota_frozen_noise_v")  ota_frozen_noise_v = value;
    else if (name == "storage_noise_v")     storage_noise_v = value;
    else if (name == "switch_noise_factor") switch_noise_factor = value;
    else if (name == "reset_noise")         reset_noise = value;
    else if (name == "comparator_offset_v") comparator_offset_v = value;
    else if (name == "comparator_noise_v")  comparator_noise_v = value;
    else if (name == "phase_ns")            phase_ns = value;
    else if (name == "gap_ns")              gap_ns = value;
    else if (name == "noise")               noise = value;
    else $fatal(1, "%s:%0d: unknown model parameter '%s'", path, number, name);
  endtask

  task automatic read_parameters(input string path);
    int file, number, count;
    string line, text, name, rest;
    real value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open model parameters %s", path);
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      text = without_comment(line);
      if (blank(text))
        continue;
      count = $sscanf(text, "%s %f %s", name, value, rest);
      if (count != 2)
        $fatal(1, "%s:%0d: expected 'name value', read '%s'", path, number, text);
      set_parameter(path, number, name, value);
    end
    $fclose(file);
  endtask

  task automatic check_parameters();
    if (cs <= 0.0 || cf <= 0.0 || c1 <= 0.0 || c2 <= 0.0)
      $fatal(1, "model capacitors cs, cf, c1 and c2 must be positive");
    if (cb1 < 0.0 || cb2 < 0.0 || cvg < 0.0 || temp_k < 0.0)
      $fatal(1, "cb1, cb2, cvg and temp_k must not be negative");
    if (ota_tau_ns < 0.0 || ota_slew_v_per_ns <= 0.0 || phase_ns <= gap_ns || gap_ns < 0.0)
      $fatal(1, "OTA settling needs ota_tau_ns >= 0, ota_slew_v_per_ns > 0 and phase_ns > gap_ns >= 0");
    if ((noise != 0.0 && noise != 1.0) || (reset_noise != 0.0 && reset_noise != 1.0))
      $fatal(1, "noise and reset_noise take 0 or 1");
  endtask

  initial begin
    string path;
    integer seed;

    q = 1'b0;
    if ($value$plusargs("model_params=%s", path))
      read_parameters(path);
    check_parameters();
    if (!$value$plusargs("model_seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("reference=%d", reference))
      reference = 0;

    sampling_seed = seed * 1000003 + 11;
    switch_seed = seed * 1000003 + 23;
    frozen_seed = seed * 1000003 + 37;
    reset_seed = seed * 1000003 + 41;
    storage_seed = seed * 1000003 + 53;
    strobe_ota_seed = seed * 1000003 + 67;
    strobe_comparator_seed = seed * 1000003 + 79;

    // noise sizes, differential, at the integrator output
    sampling_sigma = noise * $sqrt(2.0 * BOLTZMANN * temp_k / cs);
    switch_sigma = noise * $sqrt(2.0 * switch_noise_factor * BOLTZMANN * temp_k * c2 / DAC_TRANSFERS) / cf;
    frozen_sigma = noise * ota_frozen_noise_v / $sqrt(DAC_TRANSFERS);
    reset_sigma = noise * reset_noise * $sqrt(2.0 * BOLTZMANN * temp_k / cf);
    storage_sigma = noise * storage_noise_v;
    strobe_ota_sigma = noise * ota_noise_v;
    strobe_comparator_sigma = noise * comparator_noise_v;

    gain = 10.0 ** (ota_gain_db / 20.0);
    transfer_beta = cf / (cf + cs + cvg);
  end

  // settling of the integrator output
  // The OTA slews until the step left is small enough for its linear tail, then settles
  // exponentially. Whatever has not settled when the plates leave the VG is lost.
  function automatic real settled(input real step, input real tau);
    real size, settling, slewing, remaining;
    size = (step < 0.0) ? -step : step;
    if (tau <= 0.0 || size == 0.0)
      return step;
    settling = phase_ns - gap_ns;
    slewing = size / ota_slew_v_per_ns - tau;
    if (slewing <= 0.0)
      remaining = size * $exp(-settling / tau);
    else if (settling <= slewing)
      remaining = size - ota_slew_v_per_ns * settling;
    else
      remaining = ota_slew_v_per_ns * tau * $exp(-(settling - slewing) / tau);
    return (step < 0.0) ? -(size - remaining) : size - remaining;
  endfunction

  // finite gain leaves part of every step on the VG capacitance
  task automatic transfer(input real ideal_step, input real vg_load);
    real beta;
    beta = cf / (cf + vg_load);
    target = residue + ideal_step / (1.0 + 1.0 / (gain * beta));
    residue += settled(target - residue, ota_tau_ns * transfer_beta / beta);
  endtask

  task automatic keep_settling();
    residue += settled(target - residue, ota_tau_ns);
  endtask

  task automatic freeze_noise();
    real frozen;
    frozen = switch_sigma * `ARETO_NORMAL(switch_seed) + frozen_sigma * `ARETO_NORMAL(frozen_seed);
    residue += frozen;
    target += frozen;
  endtask

  // comparator and latch
  task automatic strobe();
    real seen;
    seen = residue + comparator_offset_v
         + strobe_ota_sigma * `ARETO_NORMAL(strobe_ota_seed)
         + strobe_comparator_sigma * `ARETO_NORMAL(strobe_comparator_seed);
    latch = seen > 0.0;
    q <= latch;
    strobes++;
    pending = 1'b1;
  endtask

  // Cf reset ends and the sampled input moves onto Cf
  // Cs shorts its bottom plates and its top plates go from VCM to the VG. The noise frozen on
  // the offset-storage capacitors moves the VG for the whole conversion, so every transfer
  // through the VG carries it with the sign of its connection.
  task automatic input_transfer();
    real sample;
    sample = vin + input_offset_v + sampling_sigma * `ARETO_NORMAL(sampling_seed);
    residue = reset_sigma * `ARETO_NORMAL(reset_seed);
    target = residue;
    vg = ota_offset_v + storage_sigma * `ARETO_NORMAL(storage_seed);
    transfer(cs * (sample + vg) / cf, cs + cvg);
    strobes = 0;
    pending = 1'b0;
  endtask

  task automatic precharge();
    bottom2 = vref_v;
    top2 = 0.0;
    bottom1 = 0.0;
  endtask

  // C1 and C2 bottom plates shorted, C1's top at VCM and C2's top where the phase put it
  task automatic share();
    bottom1 = ((c1 + cb1) * bottom1 + (c2 + cb2) * bottom2) / (c1 + cb1 + c2 + cb2);
    bottom2 = bottom1;
  endtask

  // C2's top plate moves while its bottom node floats
  task automatic move_top(input int connection);
    real top;
    if (connection == FLOATING)
      return;
    top = (connection == IN_LINE) ? vg : (connection == CROSSED) ? -vg : 0.0;
    bottom2 += c2 * (top - top2) / (c2 + cb2);
    top2 = top;
  endtask

  function automatic real orientation(input int connection);
    return (connection == CROSSED) ? -1.0 : 1.0;
  endfunction

  // load on the VG with C2's top on it
  function automatic real dac_load(input logic sharing);
    real behind;
    if (!sharing)
      return c2 + cvg;
    behind = c1 + cb1 + cb2;
    return c2 * behind / (c2 + behind) + cvg;
  endfunction

  // one phase of the cancellation sequence
  // The charge C2's top plate carries onto the VG is counted before it moves and after the
  // bottom-side switches have acted, and the difference reaches Cf.
  task automatic dac_phase(input int connection, input logic c1_reset, input logic sharing, input logic dumping);
    real carried;
    logic on_vg;
    on_vg = connection == IN_LINE || connection == CROSSED;
    carried = orientation(connection) * c2 * (top2 - bottom2);

    move_top(connection);
    if (c1_reset)
      bottom1 = 0.0;
    if (sharing)
      share();
    if (dumping)
      bottom2 = 0.0;

    if (on_vg) begin
      transfer((orientation(connection) * c2 * (top2 - bottom2) - carried) / cf, dac_load(sharing));
      freeze_noise();
    end
  endtask

  // one bit of the capacitor-swap reference
  // The held charge is shared, and C2, wired to subtract, or C1, wired to add, is dumped through
  // the VG. The dumped capacitor's top returns to VCM with its bottom still at VCM.
  task automatic reference_bit();
    real step;
    share();
    if (latch) begin
      step = (c2 * vg - c2 * bottom2) / cf;
      bottom2 = 0.0;
      transfer(step, c2 + cvg);
    end else begin
      step = (c1 * vg + c1 * bottom1) / cf;
      bottom1 = 0.0;
      transfer(step, c1 + cvg);
    end
    freeze_noise();
  endtask

  // The reference has no way to repeat a weight, so its redundant step is an ideal copy of
  // half the held charge, which keeps the sequencer's code arithmetic.
  task automatic reference_redundant();
    real half;
    half = 0.5 * (c1 * bottom1 + c2 * bottom2) / cf;
    transfer(latch ? -half : half, cvg);
    freeze_noise();
  endtask

  task automatic reference_step();
    if (!pending)
      return;
    pending = 1'b0;
    if (strobes == REDUNDANT_STROBE)
      reference_redundant();
    else
      reference_bit();
  endtask

  // phi1: RST TRK XF STB C1R SHA
  always @(posedge clk) begin
    if (phase1[2])
      strobe();

    if (phase1[5]) begin
      precharge();
      residue = 0.0;
      target = 0.0;
    end
    if (phase1[3])
      input_transfer();

    if (reference != 0) begin
      if (phase1[0])
        reference_step();
    end else if (phase1[1] || phase1[0]) begin
      dac_phase(!phase1[0] ? FLOATING : latch ? AT_VCM : IN_LINE, phase1[1], phase1[0], 1'b0);
    end
  end

  // phi2: RST TRK XF DMP DMX SHB SHR
  always @(negedge clk) begin
    logic dump, dump_either, share_back, share_redundant;
    int connection;
    {dump, dump_either, share_back, share_redundant} = phase2[3:0];

    if (phase2[6]) begin
      precharge();
      residue = 0.0;
      target = 0.0;
    end
    if (phase2[4])
      keep_settling();

    if (reference != 0) begin
      if (phase2[3:0] != 4'b0)
        reference_step();
    end else if (phase2[3:0] != 4'b0) begin
      if (dump)
        connection = latch ? CROSSED : AT_VCM;
      else if (share_back)
        connection = latch ? IN_LINE : CROSSED;
      else
        connection = latch ? CROSSED : IN_LINE;
      dac_phase(connection, 1'b0, share_back || share_redundant, dump || dump_either);
    end
  end

  `undef ARETO_NORMAL

endmodule
