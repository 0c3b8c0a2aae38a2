`timescale 1ns/1ps

// Areto logic testbench: clock entry in kit cells, sequencer and core model
module logic_tb;

  localparam real PERIOD = 50.0;
  localparam int CONVERSION = 20;
  localparam int WAIT_EDGES = 12;
  localparam int FIRST_CYCLE = 17;
  localparam int FIRST_VALID = WAIT_EDGES + 1 + CONVERSION;
  localparam int SYNC_EDGES = 2;
  localparam int WAKE_EDGES = SYNC_EDGES + FIRST_VALID;
  localparam int STROBES = 11;
  localparam int SEED = 11;
  localparam int SHOWN = 40;

  // pins
  logic clk_in = 1'b0;
  logic pd;
  logic rst_n;
  real vin = 0.0;

  wire gclk, seq_rst, pd_sync, pd_b;
  wire q;
  wire [23:0] outputs;

  clock_entry entry (.clk_in(clk_in), .pd(pd), .rst_n(rst_n), .gclk(gclk), .seq_rst(seq_rst),
                     .pd_sync(pd_sync), .pd_b(pd_b));
  sequencer dut (.inputs({gclk, seq_rst, q}), .outputs(outputs));
  areto_core core (.clk(gclk), .phase1(outputs[23:18]), .phase2(outputs[17:11]), .vin(vin), .q(q));

  wire [5:0] phase1 = outputs[23:18];
  wire [6:0] phase2 = outputs[17:11];
  wire [9:0] data = outputs[10:1];
  wire valid = outputs[0];

  // phi1 group RST TRK XF STB C1R SHA
  localparam logic [5:0] RST1 = 6'b100000, TRK1 = 6'b010000, XF1 = 6'b001000;
  wire xf1 = phase1[3], stb1 = phase1[2], sha1 = phase1[0];

  // phi2 group RST TRK XF DMP DMX SHB SHR
  localparam logic [6:0] RST2 = 7'b1000000, TRK2 = 7'b0100000, XF2 = 7'b0010000;
  wire xf2 = phase2[4];

  // clock, stopped at its present level when clock_running is cleared
  bit clock_running = 1'b1;
  always #(PERIOD / 2) if (clock_running) clk_in = !clk_in;

  int failures = 0;
  int reset_unknowns = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN)
      $display("error at %0.1f ns: %s", $realtime, message);
  endtask

  // input list in LSB: both ends, beyond them, around zero, then a seeded spread
  localparam int FIXED = 26;
  localparam int SPREAD = 38;
  localparam int INPUTS = FIXED + SPREAD;
  real fixed_lsb [FIXED] = '{-1024.0, -700.3, -600.0, -513.2, -512.6, -511.7, -511.2, -510.6,
                             -300.4, -100.75, -3.9, -0.6, -0.3, 0.3, 0.6, 3.5, 100.3, 255.7,
                             509.4, 510.3, 510.8, 511.4, 511.7, 512.4, 600.0, 1024.0};
  real inputs [INPUTS];
  int next_input = 0;

  // Fractions stay 0.2 LSB or more away from a code edge, so an ideal core reads them exactly.
  task automatic fill_inputs();
    int seed = SEED;
    int whole;
    real fraction;
    for (int i = 0; i < FIXED; i++)
      inputs[i] = fixed_lsb[i] / 1024.0;
    for (int i = FIXED; i < INPUTS; i++) begin
      whole = $random(seed) % 530;
      fraction = 0.2 + 0.6 * (($random(seed) & 1023) / 1023.0);
      inputs[i] = (whole + fraction) / 1024.0;
    end
  endtask

  function automatic int ideal_code(input real volts);
    real level;
    level = $floor(volts * 1024.0 + 512.0);
    return (level < 0.0) ? 0 : (level > 1023.0) ? 1023 : $rtoi(level);
  endfunction

  // next input once the transfer is over
  // It moves 10 ns after the transfer ends, so a core that samples on that clock edge still
  // sees the old input.
  always @(negedge xf2)
    if (seq_rst === 1'b0) begin
      #10;
      vin = inputs[next_input];
      next_input = (next_input + 1) % INPUTS;
    end

  // expected code of each transfer
  int expected [$];
  real sampled [$];

  always @(posedge xf1)
    if (seq_rst === 1'b0) begin
      expected.push_back(ideal_code(vin));
      sampled.push_back(vin);
    end

  // sequencer clock edges since its reset was released, and the conversion cycle they start
  int edges = 0;
  int falls = 0;
  int position = -1;
  int strobes = 0;
  int conversions = 0;
  int clipped_low = 0;
  int clipped_high = 0;

  always @(posedge seq_rst) begin
    edges = 0;
    falls = 0;
    position = -1;
    strobes = 0;
    expected.delete();
    sampled.delete();
  end

  always @(posedge gclk) begin
    if (seq_rst === 1'b0) begin
      edges++;
      position = (edges > WAIT_EDGES) ? (edges - WAIT_EDGES - 1 + FIRST_CYCLE) % CONVERSION : -1;
    end
    #1;
    if (seq_rst === 1'b0) begin
      check_phase1();
      check_valid();
    end
  end

  always @(negedge gclk) begin
    if (seq_rst === 1'b0)
      falls++;
    #1;
    if (seq_rst === 1'b0)
      check_phase2();
  end

  function automatic bit reset_cycle(input int cycle);
    return cycle < 0 || cycle >= FIRST_CYCLE || cycle == 0;
  endfunction

  function automatic int count_ones(input logic [6:0] bits);
    int count = 0;
    for (int i = 0; i < 7; i++)
      count += (bits[i] === 1'b1);
    return count;
  endfunction

  // enables seen while phi1 is high
  // Each group keeps its reset value until the first edge of its own after the release.
  task automatic check_phase1();
    if (reset_cycle(position)) begin
      if (phase1 !== (RST1 | TRK1) && !(falls == 0 && phase1 === 6'b0))
        fail($sformatf("phi1 enables %b in reset cycle %0d, edge %0d", phase1, position, edges));
    end else if (position == 1) begin
      if (phase1 !== XF1)
        fail($sformatf("phi1 enables %b in the transfer cycle", phase1));
      strobes = 0;
    end else begin
      if (phase1[5:3] !== 3'b010)
        fail($sformatf("phi1 enables %b in bit cycle %0d", phase1, position));
      if (stb1 === 1'b1 && sha1 === 1'b1)
        fail($sformatf("strobe and share together in cycle %0d", position));
      if (stb1 === 1'b1)
        strobes++;
    end
  endtask

  // enables seen while phi2 is high
  task automatic check_phase2();
    if (reset_cycle(position)) begin
      if (phase2 !== (RST2 | TRK2) && !(edges == 0 && phase2 === 7'b0))
        fail($sformatf("phi2 enables %b in reset cycle %0d, edge %0d", phase2, position, edges));
    end else if (position == 1) begin
      if (phase2 !== XF2)
        fail($sformatf("phi2 enables %b in the transfer cycle", phase2));
    end else begin
      if (phase2[6:4] !== 3'b010)
        fail($sformatf("phi2 enables %b in bit cycle %0d", phase2, position));
      if (count_ones(phase2[3:0]) > 1)
        fail($sformatf("two DAC moves %b in cycle %0d", phase2[3:0], position));
    end
  endtask

  // VALID timeline and codes
  bit wake_pending = 1'b0;
  int release_edges = -1;
  int code;
  real volts;

  task automatic check_valid();
    bit want;
    want = position == FIRST_CYCLE && edges >= FIRST_VALID;
    if (valid !== want) begin
      fail($sformatf("VALID %b at edge %0d after reset release", valid, edges));
      return;
    end
    if (!want)
      return;

    conversions++;
    if (wake_pending && release_edges != WAKE_EDGES)
      fail($sformatf("first VALID %0d CLK edges after release, not %0d", release_edges, WAKE_EDGES));
    wake_pending = 1'b0;
    if (strobes != STROBES)
      fail($sformatf("%0d strobes in the conversion, not %0d", strobes, STROBES));
    if (expected.size() == 0) begin
      fail("VALID with no transfer since reset");
      return;
    end
    code = expected.pop_front();
    volts = sampled.pop_front();
    $display("conversion %0d at %0.1f ns: vin %0.6f V, code %0d, expected %0d",
             conversions, $realtime, volts, data, code);
    if (data !== code)
      fail($sformatf("code %0d for %0.6f V, expected %0d", data, volts, code));
    if (volts < -0.5 && code == 0)
      clipped_low++;
    if (volts >= 0.5 && code == 1023)
      clipped_high++;
    if (expected.size() != 0) begin
      fail($sformatf("%0d more transfers outstanding at VALID", expected.size()));
      expected.delete();
      sampled.delete();
    end
  endtask

  // enables move only while their phase is low, and DATA only with VALID
  always @(phase1)
    if (seq_rst === 1'b0 && gclk !== 1'b0)
      fail($sformatf("phi1 enables changed to %b with the clock high", phase1));

  always @(phase2)
    if (seq_rst === 1'b0 && gclk !== 1'b1)
      fail($sformatf("phi2 enables changed to %b with the clock low", phase2));

  always @(data)
    if (seq_rst === 1'b0 && valid !== 1'b1)
      fail($sformatf("DATA changed to %0d without VALID", data));

  // clock gate: whole pulses only, and none in power-down
  realtime gclk_rise = -1.0;

  always @(posedge gclk) begin
    gclk_rise = $realtime;
    if (clk_in !== 1'b1)
      fail("sequencer clock rose with CLK low");
    if (pd_sync !== 1'b0 || pd !== 1'b0)
      fail("sequencer clock edge in power-down");
  end

  always @(negedge gclk)
    if (gclk_rise >= 0.0 && $realtime - gclk_rise < PERIOD / 2 - 0.01)
      fail($sformatf("sequencer clock pulse of %0.2f ns", $realtime - gclk_rise));

  // power-down and reset act at once
  always @(posedge pd) begin
    wake_pending = 1'b0;
    release_edges = -1;
    #1;
    check_powered_down("PD");
  end

  // RST_N goes through the same synchroniser, so the later of the two releases starts the wake
  always @(negedge pd)
    if (rst_n === 1'b1) begin
      wake_pending = 1'b1;
      release_edges = 0;
    end

  always @(posedge rst_n)
    if (pd === 1'b0) begin
      wake_pending = 1'b1;
      release_edges = 0;
    end

  always @(negedge rst_n) begin
    wake_pending = 1'b0;
    release_edges = -1;
  end

  // A sequencer clock pulse under way when PD rises is let finish.
  task automatic check_powered_down(input string cause);
    if (seq_rst !== 1'b1 || pd_sync !== 1'b1 || (gclk !== 1'b0 && clk_in !== 1'b1))
      fail($sformatf("%s: seq_rst %b, pd_sync %b, sequencer clock %b", cause, seq_rst, pd_sync, gclk));
    if (outputs !== '0)
      fail($sformatf("%s: outputs %h in power-down", cause, outputs));
  endtask

  task automatic check_reset();
    if (seq_rst === 1'b1 && outputs !== '0)
      fail($sformatf("outputs %h in reset", outputs));
  endtask

  always @(posedge seq_rst) begin
    #1;
    check_reset();
  end

  always @(clk_in) begin
    #1;
    check_reset();
  end

  // the synchroniser lets the release in on the second CLK edge
  always @(posedge clk_in)
    if (release_edges >= 0 && pd === 1'b0 && rst_n === 1'b1) begin
      release_edges++;
      #1;
      if (release_edges < SYNC_EDGES)
        check_powered_down($sformatf("CLK edge %0d after release", release_edges));
      else if (pd_sync !== 1'b0 || seq_rst !== 1'b0)
        fail($sformatf("CLK edge %0d after release: pd_sync %b, seq_rst %b",
                       release_edges, pd_sync, seq_rst));
    end

  // outputs known from the first reset on
  bit reset_applied = 1'b0;

  task automatic check_known(input string when);
    if ($isunknown(outputs)) begin
      reset_unknowns++;
      if (reset_unknowns <= SHOWN)
        $display("error at %0.1f ns: outputs %b %s", $realtime, outputs, when);
    end
  endtask

  always @(posedge seq_rst)
    if (!reset_applied) begin
      #1;
      reset_applied = 1'b1;
      check_known("once reset is applied");
    end

  always @(outputs)
    if (reset_applied)
      check_known("after a change");

  always @(clk_in) begin
    #1;
    if (reset_applied)
      check_known("at a CLK edge");
  end

  // scenario steps
  localparam int RESETS = 6;
  int reset_cycles [RESETS] = '{0, 1, 4, 11, 16, 17};

  task automatic await_valids(input int count);
    int target;
    int limit;
    target = conversions + count;
    limit = (count + 2) * CONVERSION + WAKE_EDGES;
    while (conversions < target && limit > 0) begin
      @(posedge clk_in);
      #2;
      limit--;
    end
    if (conversions < target)
      fail($sformatf("%0d of %0d VALIDs came", count - (target - conversions), count));
  endtask

  // to 2 ns into phi1 of the given conversion cycle
  task automatic await_position(input int cycle);
    int limit;
    limit = 2 * CONVERSION + WAKE_EDGES;
    do begin
      @(posedge clk_in);
      #2;
      limit--;
    end while (position != cycle && limit > 0);
    if (position != cycle)
      fail($sformatf("conversion cycle %0d never came", cycle));
  endtask

  // clock stopped after its next edge to the given level
  task automatic hold_stopped(input bit level, input int periods);
    if (level)
      @(posedge clk_in);
    else
      @(negedge clk_in);
    #1 clock_running = 1'b0;
    repeat (periods) begin
      #(PERIOD);
      if (clk_in !== level)
        fail("clock did not stop");
    end
  endtask

  task automatic check_stopped(input int periods);
    int counted;
    #1 counted = release_edges;
    repeat (periods) begin
      #(PERIOD);
      check_powered_down("clock stopped");
      if (gclk !== 1'b0)
        fail("sequencer clock high with the clock stopped");
    end
    if (release_edges != counted)
      fail("CLK edges counted with the clock stopped");
  endtask

  initial begin
    fill_inputs();
    vin = inputs[0];
    next_input = 1;

    // power-on with PD and reset asserted, reset released first
    // They are asserted after time zero, because an edge at time zero can come before the
    // sequencer's reset process is waiting for it.
    #1;
    pd = 1'b1;
    rst_n = 1'b0;
    repeat (4) @(posedge clk_in);
    #10 rst_n = 1'b1;
    repeat (3) @(posedge clk_in);
    check_powered_down("PD held after reset release");
    @(negedge clk_in);
    #10 pd = 1'b0;

    // every input back to back
    await_valids(INPUTS);

    // PD raised in every cycle of a conversion, in each phase, released after three cycles
    for (int cycle = 0; cycle < CONVERSION; cycle++)
      for (int half = 0; half < 2; half++) begin
        await_position(cycle);
        #(half ? PERIOD / 2 + 10.0 : 10.0);
        pd = 1'b1;
        repeat (3) @(posedge clk_in);
        #(half ? 10.0 : PERIOD / 2 + 10.0);
        pd = 1'b0;
        await_valids(2);
      end

    // PD pulse of 5 ns
    await_position(9);
    #10 pd = 1'b1;
    #5 pd = 1'b0;
    await_valids(2);

    // PD released with the clock stopped low, then high
    for (int level = 0; level < 2; level++) begin
      await_position(6);
      #(PERIOD / 2 + 10.0) pd = 1'b1;
      repeat (2) @(posedge clk_in);
      hold_stopped(level, 2);
      pd = 1'b0;
      check_stopped(20);
      clock_running = 1'b1;
      await_valids(2);
    end

    // one edge of the release clocked in before the clock stops
    await_position(14);
    #10 pd = 1'b1;
    repeat (2) @(posedge clk_in);
    @(negedge clk_in);
    #10 pd = 1'b0;
    @(posedge clk_in);
    hold_stopped(1'b0, 0);
    check_stopped(20);
    clock_running = 1'b1;
    await_valids(2);

    // PD raised and released while the clock stands mid-conversion
    await_position(12);
    hold_stopped(1'b0, 2);
    pd = 1'b1;
    #(2 * PERIOD) pd = 1'b0;
    check_stopped(20);
    clock_running = 1'b1;
    await_valids(2);

    // reset mid-conversion, in both phases
    for (int i = 0; i < RESETS; i++) begin
      await_position(reset_cycles[i]);
      #((i % 2) ? PERIOD / 2 + 10.0 : 10.0);
      rst_n = 1'b0;
      repeat (2) @(posedge clk_in);
      #((i % 2) ? 10.0 : PERIOD / 2 + 10.0);
      rst_n = 1'b1;
      await_valids(2);
    end

    // reset pulse of 5 ns
    await_position(8);
    #(PERIOD / 2 + 10.0) rst_n = 1'b0;
    #5 rst_n = 1'b1;
    await_valids(2);

    // reset held across PD release
    await_position(3);
    #10 pd = 1'b1;
    #(PERIOD) rst_n = 1'b0;
    @(negedge clk_in);
    #10 pd = 1'b0;
    repeat (4) @(posedge clk_in);
    #10 rst_n = 1'b1;
    await_valids(2);

    // back to back once more
    await_valids(4);

    if (clipped_low == 0 || clipped_high == 0)
      fail("no clipped code from beyond one end of the range");
    $display("%0d conversions checked", conversions);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #2_000_000;
    $display("error: the bench had not finished after 2 ms");
    $fatal(1, "logic bench stuck");
  end

endmodule
