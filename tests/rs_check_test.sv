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

  task automatic expect_bit(input bit value, input bit expected, input string what);
    if (value !== expected) begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic expect_near(input real value, input real expected, input real tolerance,
                             input string what);
    if (!(value >= expected - tolerance && value <= expected + tolerance)) begin
      failed++;
      $display("FAIL %s: %g, expected %g", what, value, expected);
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

    // storage cell settling, one time constant either way
    expect_near(settled(0.0, 1.0, 210.0, 210.0), 0.632121, 1e-6, "rising step after one tau");
    expect_near(settled(1.0, 0.0, 210.0, 210.0), 0.367879, 1e-6, "falling step after one tau");
    expect_near(settled(0.05, 0.07, 0.0, 210.0), 0.05, 1e-12, "no time, no change");
    expect_near(settled(0.05, 0.4, 1544.0, 210.0), 0.4 - 0.35 * 6.41064e-4, 1e-9,
                "large step after 96.5 clocks");

    // input aimed at a held level, and back
    expect_near(input_to_hold(0.1, 0.3, 1536.0, 210.0), 0.0998667, 1e-7,
                "input aimed past its target");
    expect_near(settled(0.3, input_to_hold(0.1, 0.3, 1536.0, 210.0), 1536.0, 210.0), 0.1, 1e-12,
                "aimed input settles to its target");

    // tracking error in LSB, either sign
    expect_near(error_lsb(0.070039, 0.07, 390.625e-6), 0.09984, 1e-4, "held above its input");
    expect_near(error_lsb(0.069961, 0.07, 390.625e-6), 0.09984, 1e-4, "held below its input");
    expect_near(error_lsb(0.07, 0.07, 390.625e-6), 0.0, 1e-12, "held on its input");

    // tracking check at 0.1 LSB, both sides, and garbled inputs that must fail
    expect_bit(tracked_within(0.070035, 0.07, 390.625e-6, 0.1), 1'b1, "0.09 LSB above");
    expect_bit(tracked_within(0.069965, 0.07, 390.625e-6, 0.1), 1'b1, "0.09 LSB below");
    expect_bit(tracked_within(0.070043, 0.07, 390.625e-6, 0.1), 1'b0, "0.11 LSB above");
    expect_bit(tracked_within(0.069957, 0.07, 390.625e-6, 0.1), 1'b0, "0.11 LSB below");
    expect_bit(tracked_within(0.070078, 0.07, 390.625e-6, 0.1), 1'b0, "0.2 LSB above");
    expect_bit(tracked_within(not_a_number(), 0.07, 390.625e-6, 0.1), 1'b0, "held NaN");
    expect_bit(tracked_within(0.07, 0.07, 0.0, 0.1), 1'b0, "no LSB");
    expect_bit(tracked_within(settled(0.05, 0.07, 1544.0, 0.0), 0.07, 390.625e-6, 0.1), 1'b0,
               "cell with no time constant");
    expect_bit(tracked_within(settled(0.05, 0.07, -16.0, 210.0), 0.07, 390.625e-6, 0.1), 1'b0,
               "negative tracking time");
    expect_bit(tracked_within(settled(0.3, input_to_hold(0.1, 0.3, 0.0, 210.0), 1536.0, 210.0),
                              0.1, 390.625e-6, 0.1), 1'b0, "input aimed with no time");

    // smp fall due: start while tracking, start while busy, no start, wake-up end
    expect_near(hold_due(1, 1, 1600.0, 160.0, 0.0, 96, T), 3136.0, 1e-9, "start while tracking");
    expect_near(hold_due(1, 0, 1600.0, 160.0, 0.0, 96, T), 1696.0, 1e-9, "start while busy");
    expect_near(hold_due(0, 1, 1600.0, 160.0, 0.0, 96, T), 1696.0, 1e-9, "no start");
    expect_near(hold_due(1, 1, 480.0, 16.0, 2320.0, 96, T), 2320.0, 1e-9, "wake-up ends later");
    expect_near(hold_due(1, 1, 2080.0, 16.0, 2320.0, 96, T), 3616.0, 1e-9, "start ends later");

    if (failed != 0)
      $fatal(1, "rs_check_test: %0d cases failed", failed);
    $display("rs_check_test: pass");
    $finish(0);
  end

endmodule
