`timescale 1ns/1ps

// The sequencer runs Areto's 20-cycle conversion and turns the eleven comparator
// decisions into DATA and VALID. After reset release it waits 12 cycles with the reset
// and track enables held, then runs conversions from cycle 17. The phi1-group enables are
// registered on the falling clock edge and the phi2-group enables on the rising edge, so
// each is steady while its phase is high. Decisions shift in on the falling edge after
// each strobe, and the code B + 4*sR, clipped to 0..1023, loads with a one-cycle VALID
// in cycle 17.
module sequencer (
  input  logic [2:0]  inputs,   // {clk, rst, q}
  output logic [23:0] outputs   // {RST1..SHA1, RST2..SHR2, DATA[9:0], VALID}
);

  localparam int WAIT_CYCLES = 12;
  localparam logic [4:0] FIRST_CYCLE = 5'd17;
  localparam logic [4:0] LAST_CYCLE = 5'd19;
  localparam logic [4:0] LOAD_CYCLE = 5'd16;

  logic clk, rst, q;
  assign {clk, rst, q} = inputs;

  // phi1 group         RST TRK XF STB C1R SHA
  function automatic logic [5:0] phase1_enables(input logic running, input logic [4:0] cycle);
    if (!running)
      return 6'b1_1_0_0_0_0;
    case (cycle)
      5'd17, 5'd18, 5'd19, 5'd0:                    return 6'b1_1_0_0_0_0;
      5'd1:                                         return 6'b0_0_1_0_0_0;
      5'd3, 5'd6, 5'd9, 5'd15:                      return 6'b0_1_0_0_0_1;
      5'd5, 5'd8, 5'd11, 5'd14:                     return 6'b0_1_0_1_1_0;
      5'd2, 5'd4, 5'd7, 5'd10, 5'd12, 5'd13, 5'd16: return 6'b0_1_0_1_0_0;
      default:                                      return 6'b0_0_0_0_0_0;
    endcase
  endfunction

  // phi2 group         RST TRK XF DMP DMX SHB SHR
  function automatic logic [6:0] phase2_enables(input logic running, input logic [4:0] cycle);
    if (!running)
      return 7'b1_1_0_0_0_0_0;
    case (cycle)
      5'd17, 5'd18, 5'd19, 5'd0:       return 7'b1_1_0_0_0_0_0;
      5'd1:                            return 7'b0_0_1_0_0_0_0;
      5'd3, 5'd6, 5'd9, 5'd15:         return 7'b0_1_0_1_0_0_0;
      5'd12:                           return 7'b0_1_0_0_1_0_0;
      5'd4, 5'd7, 5'd10, 5'd13:        return 7'b0_1_0_0_0_1_0;
      5'd11:                           return 7'b0_1_0_0_0_0_1;
      5'd2, 5'd5, 5'd8, 5'd14, 5'd16:  return 7'b0_1_0_0_0_0_0;
      default:                         return 7'b0_0_0_0_0_0_0;
    endcase
  endfunction

  // cycle counter
  logic running, running_next;
  logic [4:0] cycle, cycle_next;

  always_comb begin
    if (running) begin
      running_next = 1'b1;
      cycle_next = (cycle == LAST_CYCLE) ? 5'd0 : cycle + 5'd1;
    end else begin
      running_next = (cycle == WAIT_CYCLES);
      cycle_next = running_next ? FIRST_CYCLE : cycle + 5'd1;
    end
  end

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      running <= 1'b0;
      cycle <= 5'd0;
    end else begin
      running <= running_next;
      cycle <= cycle_next;
    end
  end

  // switch enables
  logic [5:0] phase1;
  logic [6:0] phase2;

  always_ff @(negedge clk or posedge rst) begin
    if (rst)
      phase1 <= '0;
    else
      phase1 <= phase1_enables(running_next, cycle_next);
  end

  always_ff @(posedge clk or posedge rst) begin
    if (rst)
      phase2 <= '0;
    else
      phase2 <= phase2_enables(running_next, cycle_next);
  end

  // decisions, bits 1..6, R, 7..10 in shift order
  logic strobe;
  logic [10:0] decisions;
  assign strobe = phase1[2];

  always_ff @(negedge clk or posedge rst) begin
    if (rst)
      decisions <= '0;
    else if (strobe)
      decisions <= {decisions[9:0], q};
  end

  // code
  logic [9:0] bits;
  logic redundant;
  logic signed [11:0] sum;
  logic [9:0] code;

  assign bits = {decisions[10:5], decisions[3:0]};
  assign redundant = decisions[4];
  assign sum = $signed({2'b00, bits}) + (redundant ? 12'sd4 : -12'sd4);
  assign code = (sum < 0) ? 10'd0 : (sum > 12'sd1023) ? 10'd1023 : sum[9:0];

  logic [9:0] data;
  logic valid;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      data <= '0;
      valid <= 1'b0;
    end else begin
      valid <= running && cycle == LOAD_CYCLE;
      if (running && cycle == LOAD_CYCLE)
        data <= code;
    end
  end

  assign outputs = {phase1, phase2, data, valid};

endmodule
