`timescale 1ns / 1ps

module rs_channel_latch
  import rs_control_pkg::*;
(
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 cmp,
    input  logic                 arm,
    input  logic                 clear_n,
    input  logic [CODE_BITS-1:0] gray,
    output logic [CODE_BITS-1:0] latched,
    output logic                 done_sync
);

  logic       done;
  logic [1:0] sync;

  // done, set by an armed cmp edge
  always_ff @(posedge cmp or negedge clear_n)
    if (!clear_n)
      done <= 1'b0;
    else if (arm)
      done <= 1'b1;

  // The bits are enabled by done alone, so a cmp edge racing the fall of arm can
  // never set done without them. The Gray count is steady across both window edges,
  // so either outcome is a whole count, and chatter after the trip is ignored.
  always_ff @(posedge cmp or negedge clear_n)
    if (!clear_n)
      latched <= '0;
    else if (!done)
      latched <= gray;

  // done into the clk domain
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sync <= '0;
    else
      sync <= {sync[0], done};

  assign done_sync = sync[1];

endmodule
