`timescale 1ns/1ps

// Sequencer with plain ports for the OpenROAD flow
module sequencer_top (
  input  logic clk,
  input  logic rst,
  input  logic q,

  // phi1 group, falling edge
  output logic rst1, trk1, xf1, stb1, c1r1, sha1,

  // phi2 group, rising edge
  output logic rst2, trk2, xf2, dmp2, dmx2, shb2, shr2,

  output logic [9:0] data,
  output logic valid
);

  sequencer core (
    .inputs ({clk, rst, q}),
    .outputs({rst1, trk1, xf1, stb1, c1r1, sha1,
              rst2, trk2, xf2, dmp2, dmx2, shb2, shr2,
              data, valid})
  );

endmodule
