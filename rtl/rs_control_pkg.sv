`timescale 1ns / 1ps

package rs_control_pkg;

  localparam int CODE_BITS = 10;
  localparam logic [CODE_BITS-1:0] CODE_FULL = '1;

  function automatic logic [CODE_BITS-1:0] gray_to_binary(input logic [CODE_BITS-1:0] gray);
    logic [CODE_BITS-1:0] binary;
    binary[CODE_BITS-1] = gray[CODE_BITS-1];
    for (int i = CODE_BITS - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [CODE_BITS-1:0] binary_to_gray(input logic [CODE_BITS-1:0] binary);
    return binary ^ (binary >> 1);
  endfunction

endpackage
