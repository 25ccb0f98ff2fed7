`timescale 1ns / 1ps

module rs_gray_counter
  import rs_control_pkg::*;
(
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 zero,
    input  logic                 step,
    output logic [CODE_BITS-1:0] gray,
    output logic                 full
);

  assign full = gray == binary_to_gray(CODE_FULL);

  // saturates at full scale so a late conversion can never wrap to code 0
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      gray <= '0;
    else if (zero)
      gray <= '0;
    else if (step && !full)
      gray <= binary_to_gray(gray_to_binary(gray) + 1'b1);

endmodule
