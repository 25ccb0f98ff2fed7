`timescale 1ns / 1ps

module rs_control_tb;

  import rs_check_pkg::*;

  localparam real PERIOD_NS = 16.0;
  localparam real WINDOW_NS = 0.5;
  localparam int  N_WAKE    = 144;
  localparam int  N_SAMPLE  = 96;
  localparam int  COUNTS    = 1024;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       start;
  logic       cmp;
  logic       pd;
  logic       smp;
  logic       rst;
  logic [9:0] code;
  logic       ovf;
  logic       valid;
  logic       ready;

  int failures    = 0;
  int unknowns    = 0;
  int conversions = 0;
  bit covered [0:OVERFLOW];
  int edges [10] = '{1, 2, 255, 256, 511, 512, 1000, 1022, 1023, 1024};

  rs_control #(
      .N_CHANNELS(1),
      .N_WAKE    (N_WAKE),
      .N_SAMPLE  (N_SAMPLE)
  ) dut (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .start(start),
      .cmp  (cmp),
      .pd   (pd),
      .smp  (smp),
      .rst  (rst),
      .code (code),
      .ovf  (ovf),
      .valid(valid),
      .ready(ready)
  );

  rs_model model ();

  always #(PERIOD_NS / 2) clk = ~clk;

  // storage switch and sequence times
  real     vin   = 0.0;
  real     vhold = 0.0;
  realtime smp_rise;
  realtime smp_fall;
  realtime rst_fall;
  realtime rst_rise;
  realtime tracked;

  always @(posedge smp) smp_rise = $realtime;
  always @(negedge smp) begin
    smp_fall = $realtime;
    tracked = smp_fall - smp_rise;
    vhold = vin;
  end
  always @(negedge rst) rst_fall = $realtime;
  always @(posedge rst) rst_rise = $realtime;

  // the run must end, whatever the logic does
  initial begin
    #100ms;
    $fatal(1, "rs_control_tb: time limit reached");
  end

  function automatic int clocks(input realtime interval);
    return $rtoi($floor(interval / PERIOD_NS + 0.5));
  endfunction

  function automatic int count_at(input real latch_ns);
    if (latch_ns < 0.0)
      return COUNTS;
    return $rtoi($floor(latch_ns / PERIOD_NS));
  endfunction

  task automatic sequence_check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("sequence: %s", what);
    end
  endtask

  // input whose latch falls at latch_s after the start, by bisection on the model
  function automatic real input_for(input real latch_s);
    real low;
    real high;
    real middle;
    real latch;
    low = 0.0;
    high = 1.0;
    repeat (80) begin
      middle = 0.5 * (low + high);
      latch = model.latch_time(middle, 0.0);
      if (latch == model.NO_EDGE)
        latch = model.threshold(middle, 0.0) <= model.v0 ? -1.0 : 1.0;
      if (latch < latch_s)
        low = middle;
      else
        high = middle;
    end
    return high;
  endfunction

  // Comparator stand-in. It rises at the model's latch time, and with chatter it
  // falls and rises again three times within the next 31 ns. It falls 20 ns after
  // the ramp reset unless the held input lies below the ramp's start.
  task automatic drive_comparator(input real latch_ns, input bit chatter, input bit high_in_reset);
    if (latch_ns >= 0.0) begin
      #(latch_ns) cmp = 1'b1;
      if (chatter) begin
        #3 cmp = 1'b0;
        #2 cmp = 1'b1;
        #10 cmp = 1'b0;
        #5 cmp = 1'b1;
        #10 cmp = 1'b0;
        #1 cmp = 1'b1;
      end
    end
    if (!rst)
      @(posedge rst);
    #20 cmp = high_in_reset;
  endtask

  // One conversion of v, set while the channel tracks. track_clocks is the
  // expected tracking time before it, or 0 where it is not fixed.
  task automatic convert(input real v, input bit chatter, input int track_clocks);
    real latch_ns;
    int  expected;
    int  window;
    int  end_low;
    int  end_high;
    bit  high_in_reset;
    vin = v;
    high_in_reset = model.threshold(v, 0.0) <= model.v0;
    cmp = high_in_reset;
    @(negedge rst);
    latch_ns = model.latch_time(vhold, model.noise_draw()) * 1e9;
    if (latch_ns < 0.0)
      latch_ns = -1.0;
    expected = model.count_of(latch_ns * 1e-9);
    covered[expected] = 1'b1;
    fork
      drive_comparator(latch_ns, chatter, high_in_reset);
      @(posedge valid);
    join
    conversions++;
    if (!result_matches(expected, latch_ns, PERIOD_NS, WINDOW_NS, code, ovf)) begin
      failures++;
      $display("mismatch: conversion %0d, latch %.3f ns, model %0d, logic %0d, ovf %b",
               conversions, latch_ns, expected, code, ovf);
    end

    // sequence of this conversion
    window = clocks(rst_rise - rst_fall);
    end_low = latch_ns < 0.0 ? COUNTS : count_at(latch_ns - WINDOW_NS) + 3;
    end_high = latch_ns < 0.0 ? COUNTS : count_at(latch_ns + WINDOW_NS) + 3;
    end_low = end_low > COUNTS ? COUNTS : end_low;
    end_high = end_high > COUNTS ? COUNTS : end_high;
    sequence_check(clocks(rst_fall - smp_fall) == 2, "hold is not two clocks");
    sequence_check(window >= end_low && window <= end_high, "counting window ends at the wrong edge");
    sequence_check(clocks($realtime - rst_rise) == 3, "code is not valid three clocks after the window");
    if (track_clocks > 0)
      sequence_check(clocks(tracked) == track_clocks, "tracking time is wrong");
  endtask

  // reset test
  task automatic count_unknowns();
    logic [15:0] outputs;
    outputs = {pd, smp, rst, ready, valid, ovf, code};
    for (int i = 0; i < 16; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknowns++;
  endtask

  task automatic reset_values_check();
    sequence_check({pd, smp, rst, ready, valid, ovf, code} === {1'b1, 1'b0, 1'b1, 13'b0},
                   "outputs in reset are not pd and rst high, the rest low");
  endtask

  task automatic reset_test();
    en = 1'bx;
    start = 1'bx;
    cmp = 1'bx;
    rst_n = 1'b0;
    #1;
    count_unknowns();
    reset_values_check();
    #40;
    en = 1'b0;
    start = 1'b0;
    cmp = 1'b0;
    #(3 * PERIOD_NS + 5) rst_n = 1'b1;
    repeat (20) begin
      @(posedge clk);
      #1 count_unknowns();
    end
  endtask

  realtime en_seen;

  task automatic enable();
    @(negedge clk) en = 1'b1;
    @(posedge clk) en_seen = $realtime;
  endtask

  task automatic wake_check();
    sequence_check(clocks(rst_fall - en_seen) == N_WAKE + 3,
                   "enable to conversion start is not N_WAKE + 3 clocks");
  endtask

  task automatic disable_check();
    @(negedge clk) en = 1'b0;
    repeat (2) @(posedge clk);
    #1 sequence_check(pd && rst && !smp && !ready && !valid, "en low does not return to OFF within two clocks");
  endtask

  // a conversion cut 200 clocks after its start, by en low or by reset
  task automatic interrupt(input real v, input bit by_reset);
    vin = v;
    cmp = 1'b0;
    @(negedge rst);
    repeat (200) @(posedge clk);
    if (by_reset) begin
      #3 rst_n = 1'b0;
      en = 1'b0;
      #1 count_unknowns();
      reset_values_check();
      #20 rst_n = 1'b1;
      repeat (20) begin
        @(posedge clk);
        #1 count_unknowns();
      end
    end else begin
      disable_check();
    end
  endtask

  task automatic pulse_start(input int delay_clocks);
    repeat (delay_clocks) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  int  seed = 7;
  int  extra;
  real v;

  initial begin
    reset_test();

    // every code, with the latch in mid-count and start held
    start = 1'b1;
    enable();
    for (int n = 0; n < COUNTS; n++) begin
      convert(input_for((n + 0.5) * PERIOD_NS * 1e-9), n % 3 == 1, n == 0 ? N_WAKE : N_SAMPLE);
      if (n == 0)
        wake_check();
    end

    // top codes and the closing count
    for (int n = 1020; n < COUNTS; n++)
      convert(input_for((n + 0.9) * PERIOD_NS * 1e-9), 1'b1, N_SAMPLE);
    convert(input_for((1023 * PERIOD_NS + 0.1) * 1e-9), 1'b0, N_SAMPLE);
    convert(input_for((1023 * PERIOD_NS + 8.0) * 1e-9), 1'b1, N_SAMPLE);
    convert(input_for((1023 * PERIOD_NS + 15.4) * 1e-9), 1'b0, N_SAMPLE);

    // latches within the Gray window of an edge
    foreach (edges[k]) begin
      convert(input_for((edges[k] * PERIOD_NS - 0.2) * 1e-9), 1'b0, N_SAMPLE);
      convert(input_for((edges[k] * PERIOD_NS) * 1e-9), 1'b0, N_SAMPLE);
      convert(input_for((edges[k] * PERIOD_NS + 0.2) * 1e-9), 1'b1, N_SAMPLE);
    end

    // overflow: latch after the window, no trip in the window, input below the ramp
    convert(input_for((COUNTS * PERIOD_NS + 2.0) * 1e-9), 1'b0, N_SAMPLE);
    convert(input_for((COUNTS * PERIOD_NS + 3.5) * 1e-9), 1'b1, N_SAMPLE);
    convert(0.5, 1'b0, N_SAMPLE);
    convert(0.0, 1'b0, N_SAMPLE);
    convert(input_for(100.5 * PERIOD_NS * 1e-9), 1'b1, N_SAMPLE);

    // random inputs over the whole range
    for (int i = 0; i < 200; i++) begin
      v = $dist_uniform(seed, 0, 420000) * 1e-6;
      convert(v, i % 2 == 1, N_SAMPLE);
    end

    // one start pulse gives one conversion
    start = 1'b0;
    repeat (2 * N_SAMPLE) @(posedge clk);
    fork
      pulse_start(1);
      convert(input_for(40.5 * PERIOD_NS * 1e-9), 1'b1, 0);
    join
    extra = 0;
    repeat (3000) @(posedge clk)
      if (!rst)
        extra++;
    sequence_check(extra == 0, "one start pulse gave a second conversion");

    // a start pulse in the wake-up is held until it ends
    disable_check();
    enable();
    fork
      pulse_start(20);
      convert(input_for(500.5 * PERIOD_NS * 1e-9), 1'b0, N_WAKE);
    join
    wake_check();

    // en low in mid-conversion
    start = 1'b1;
    interrupt(input_for(700.5 * PERIOD_NS * 1e-9), 1'b0);
    enable();
    convert(input_for(600.5 * PERIOD_NS * 1e-9), 1'b1, N_WAKE);
    wake_check();

    // reset in mid-conversion
    interrupt(input_for(800.5 * PERIOD_NS * 1e-9), 1'b1);
    enable();
    convert(input_for(900.5 * PERIOD_NS * 1e-9), 1'b1, N_WAKE);
    wake_check();

    for (int n = 0; n <= OVERFLOW; n++)
      if (!covered[n])
        $fatal(1, "rs_control_tb: the stimulus never reached code %0d", n);

    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $display("conversions = %0d", conversions);
    $finish(0);
  end

endmodule
