`timescale 1ns / 1ps

module rs_check_test;

  import rs_check_pkg::*;

  localparam real T = 16.0;
  localparam real W = 0.5;

  int failed = 0;

  task automatic expect_result(input bit expected, input int model_code, input real latch_ns,
                               input logic [9:0] code, input logic ovf, input string what);
    if (result_matches(model_code, latch_ns, T, W, code, ovf) !== expected) begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  initial begin
    // mid-count latch takes exactly its count
    expect_result(1, 5, 5.5 * T, 10'd5, 1'b0, "mid-count code");
    expect_result(0, 5, 5.5 * T, 10'd6, 1'b0, "mid-count code one high");
    expect_result(0, 5, 5.5 * T, 10'd4, 1'b0, "mid-count code one low");
    expect_result(0, 5, 5.5 * T, 10'd10, 1'b0, "mid-count code doubled");
    expect_result(0, 5, 5.5 * T, 10'd5, 1'b1, "mid-count code with ovf");

    // Gray window on both sides of edge 6
    expect_result(1, 6, 6 * T + 0.4, 10'd5, 1'b0, "just after an edge, lower code");
    expect_result(1, 6, 6 * T + 0.4, 10'd6, 1'b0, "just after an edge, upper code");
    expect_result(0, 6, 6 * T + 0.4, 10'd7, 1'b0, "just after an edge, code two high");
    expect_result(1, 5, 6 * T - 0.4, 10'd6, 1'b0, "just before an edge, upper code");
    expect_result(0, 5, 6 * T - 0.4, 10'd4, 1'b0, "just before an edge, code two low");
    expect_result(0, 6, 6 * T + 0.6, 10'd5, 1'b0, "outside the window after an edge");
    expect_result(0, 5, 6 * T - 0.6, 10'd6, 1'b0, "outside the window before an edge");

    // closing count, closing edge and overflow
    expect_result(1, 1023, 1023.5 * T, 10'd1023, 1'b0, "closing count");
    expect_result(0, 1023, 1023.5 * T, 10'd1023, 1'b1, "closing count reported as overflow");
    expect_result(1, OVERFLOW, 1024 * T + 0.4, 10'd1023, 1'b0, "closing edge, code 1023");
    expect_result(1, 1023, 1024 * T - 0.4, 10'd1023, 1'b1, "closing edge, overflow");
    expect_result(0, OVERFLOW, 1024 * T + 0.6, 10'd1023, 1'b0, "after the closing edge, code 1023");
    expect_result(1, OVERFLOW, 1030.0 * T, 10'd1023, 1'b1, "overflow");
    expect_result(1, OVERFLOW, -1.0, 10'd1023, 1'b1, "no edge");
    expect_result(0, OVERFLOW, -1.0, 10'd1023, 1'b0, "no edge without ovf");
    expect_result(0, OVERFLOW, -1.0, 10'd0, 1'b1, "overflow with a code other than 1023");

    // unknown outputs never match
    expect_result(0, 5, 5.5 * T, 10'b00000001x1, 1'b0, "unknown code bit");
    expect_result(0, 5, 5.5 * T, 10'd5, 1'bz, "floating ovf");

    if (failed != 0)
      $fatal(1, "rs_check_test: %0d cases failed", failed);
    $display("rs_check_test: pass");
    $finish(0);
  end

endmodule
