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
  logic       take;
  logic [1:0] sync;

  // first edge only: done closes the latch, so chatter after the trip is ignored
  assign take = arm & ~done;

  // each bit takes its own gray flip-flop through its hold mux, with no decode in between
  always_ff @(posedge cmp or negedge clear_n)
    if (!clear_n) begin
      done    <= 1'b0;
      latched <= '0;
    end else if (take) begin
      done    <= 1'b1;
      latched <= gray;
    end

  // done into the clk domain
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sync <= '0;
    else
      sync <= {sync[0], done};

  assign done_sync = sync[1];

endmodule
