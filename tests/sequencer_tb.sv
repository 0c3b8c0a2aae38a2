`timescale 1ns/1ps

// Sequencer against an ideal charge model of the converter
module sequencer_tb;

  localparam real PERIOD = 50.0;
  localparam real PRECHARGE = 512.0;
  localparam int FIRST_VALID = 33;
  localparam int CONVERSION = 20;

  // inputs in LSB, differential
  localparam int CASES = 12;
  real inputs [CASES] = '{-600.0, -512.5, -511.6, -300.4, -100.75, -3.9, -0.6, 0.3, 3.5, 100.3, 255.7, 511.4};

  logic clk = 1'b0;
  logic rst;
  logic q = 1'b0;
  logic [23:0] outputs;

  sequencer dut (.inputs({clk, rst, q}), .outputs(outputs));

  wire [5:0] phase1 = outputs[23:18];
  wire [6:0] phase2 = outputs[17:11];
  wire [9:0] data = outputs[10:1];
  wire valid = outputs[0];
  wire rst1 = phase1[5], xf1 = phase1[3], stb1 = phase1[2], c1r1 = phase1[1], sha1 = phase1[0];
  wire rst2 = phase2[6], xf2 = phase2[4], dmp2 = phase2[3], dmx2 = phase2[2], shb2 = phase2[1], shr2 = phase2[0];

  always #(PERIOD / 2) clk = !clk;

  int failures = 0;
  int reset_unknowns = 0;

  // ideal charge model, C1 = C2, charges in LSB of residue
  // Charge leaving C2 through the VG in-line raises the residue, and crossed lowers it.
  real vin = 0.0;
  real residue = 0.0;
  real charge1 = 0.0;
  real charge2 = 0.0;
  real moved;
  int transfers = 0;
  int expected [$];

  function automatic int ideal_code(real value);
    int code;
    code = $rtoi($floor(value + 512.0));
    return (code < 0) ? 0 : (code > 1023) ? 1023 : code;
  endfunction

  task automatic reset_model();
    residue = 0.0;
    charge1 = 0.0;
    charge2 = PRECHARGE;
  endtask

  // phi1, strobe first
  always @(posedge clk) begin
    #5;
    if (stb1)
      q = residue > 0.0;
    #5;
    if (rst1)
      reset_model();
    if (xf1) begin
      vin = inputs[transfers % CASES];
      residue = vin;
      expected.push_back(ideal_code(vin));
      transfers++;
    end
    if (c1r1)
      charge1 = 0.0;
    if (sha1) begin
      moved = (charge2 - charge1) / 2.0;
      charge2 -= moved;
      charge1 += moved;
      if (!q)
        residue += moved;
    end
  end

  // phi2
  always @(negedge clk) begin
    #10;
    if (rst2)
      reset_model();
    if (xf2)
      residue = vin;
    if (dmp2) begin
      if (q)
        residue -= charge2;
      charge2 = 0.0;
    end
    if (dmx2) begin
      residue += q ? -charge2 : charge2;
      charge2 = 0.0;
    end
    if (shb2) begin
      moved = (charge1 - charge2) / 2.0;
      charge1 -= moved;
      charge2 += moved;
      residue += q ? -moved : moved;
    end
    if (shr2) begin
      moved = (charge2 - charge1) / 2.0;
      charge2 -= moved;
      charge1 += moved;
      residue += q ? -moved : moved;
    end
  end

  // enables move only while their phase is low
  always @(phase1)
    if (!rst && clk !== 1'b0) begin
      $display("phi1-group enable changed with CLK high at %0t", $time);
      failures++;
    end

  always @(phase2)
    if (!rst && clk !== 1'b1) begin
      $display("phi2-group enable changed with CLK low at %0t", $time);
      failures++;
    end

  // VALID timeline and codes
  int edges = 0;
  int conversions = 0;
  int code;

  always @(posedge clk) begin
    if (!rst)
      edges++;
    #1;
    if (!rst && valid !== (edges >= FIRST_VALID && (edges - FIRST_VALID) % CONVERSION == 0)) begin
      $display("VALID = %b after %0d edges from reset release", valid, edges);
      failures++;
    end else if (!rst && valid) begin
      if (expected.size() == 0) begin
        $display("VALID with no conversion started");
        failures++;
      end else begin
        code = expected.pop_front();
        $display("conversion %0d: code %0d, expected %0d", conversions, data, code);
        if (data !== code)
          failures++;
      end
      conversions++;
    end
  end

  task automatic check_reset();
    if ($isunknown(outputs))
      reset_unknowns++;
    if (outputs !== '0) begin
      $display("outputs %h in reset", outputs);
      failures++;
    end
  endtask

  initial begin
    rst = 1'b1;
    #1 check_reset();

    // power-on reset, release between edges
    #109 rst = 1'b0;
    wait (conversions == CASES);

    // reset in mid-conversion, then one more run of three codes
    repeat (7) @(posedge clk);
    #7 rst = 1'b1;
    #1 check_reset();
    repeat (3) @(negedge clk);
    check_reset();
    expected.delete();
    edges = 0;
    conversions = 0;
    transfers = 0;
    #3 rst = 1'b0;
    wait (conversions == 3);

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (failures != 0 || reset_unknowns != 0)
      $fatal(1, "sequencer bench failed");
    $finish;
  end

  initial begin
    #1_000_000;
    $display("timeout");
    $display("failures = %0d", failures + 1);
    $fatal(1, "sequencer bench timed out");
  end

endmodule
