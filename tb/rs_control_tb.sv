`timescale 1ns / 1ps

module rs_control_tb;

  import rs_check_pkg::*;

  localparam real PERIOD_NS = 16.0;
  localparam real WINDOW_NS = 0.5;
  localparam real TAU_NS    = 210.0;
  localparam real LSB_V     = 390.625e-6;
  localparam real TRACK_LSB = 0.1;
  localparam int  N_WAKE    = 144;
  localparam int  N_SAMPLE  = 120;
  localparam int  COUNTS    = 1024;
  localparam int  PATIENCE  = 2 * (N_WAKE + N_SAMPLE + COUNTS);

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
  int holds       = 0;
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
      $display("sequence at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // storage cell
  real     vin      = 0.0;
  real     vcap     = 0.0;
  real     vin_last = 0.0;
  bit      smp_last = 1'b0;
  realtime rc_time  = 0.0;
  real     vhold    = 0.0;

  function automatic void settle();
    if (smp_last)
      vcap = settled(vcap, vin_last, $realtime - rc_time, TAU_NS);
    rc_time = $realtime;
    vin_last = vin;
    smp_last = smp === 1'b1;
  endfunction

  // starts as the logic samples them
  bit      start_before = 1'b0;
  bit      start_seen   = 1'b0;
  bit      start_tracking;
  realtime start_edge;
  real     start_vin;
  bit      en_low       = 1'b1;

  always @(posedge clk) begin
    if (rst_n !== 1'b1 || en !== 1'b1) begin
      start_seen = 1'b0;
    end else if (start === 1'b1 && !start_before) begin
      start_seen = 1'b1;
      start_tracking = smp === 1'b1;
      start_edge = $realtime;
      start_vin = vin;
    end
    start_before = start === 1'b1;
    en_low = en !== 1'b1;
  end

  // sequence times
  realtime en_seen;
  realtime wake_end = 0.0;
  realtime smp_rise;
  realtime smp_fall;
  realtime rst_fall;
  realtime rst_rise;

  always @(posedge smp) smp_rise = $realtime;
  always @(posedge rst) rst_rise = $realtime;

  // A hold is a conversion's sample unless en or rst_n took smp down. smp must
  // fall on the edge that hold_due gives, and a conversion that a start asked
  // for must give its result for a hold within TRACK_LSB of that start's input.
  bit  asked      = 1'b0;
  real asked_vin;

  task automatic hold_taken();
    realtime due;
    if (rst_n !== 1'b1 || en_low)
      return;
    holds++;
    smp_fall = $realtime;
    vhold = vcap;
    cmp = model.threshold(vhold, 0.0) <= model.v0;
    due = hold_due(start_seen, start_tracking, start_edge, smp_rise, wake_end, N_SAMPLE,
                   PERIOD_NS);
    wake_end = 0.0;
    sequence_check(clocks(smp_fall - due) == 0,
                   $sformatf("smp fell %0d clocks from its due edge", clocks(smp_fall - due)));
    asked = start_seen;
    asked_vin = start_vin;
    start_seen = 1'b0;
  endtask

  always @(vin or smp) begin
    bit tracking;
    tracking = smp_last;
    settle();
    if (tracking && !smp_last)
      hold_taken();
  end

  // Comparator stand-in. It trips at the model's trip time while the ramp still
  // runs and rises after the model's delay, and with chatter it falls and rises
  // again three times within the next 31 ns. It returns to its level for the held
  // input 20 ns after the ramp reset.
  bit  chatter = 1'b0;
  int  expected;
  real latch_ns;

  task automatic comparator(input real held, input bit with_chatter);
    real     latch;
    real     trip_ns;
    realtime began;
    began = $realtime;
    latch = model.latch_time(held, model.noise_draw());
    if (latch != model.NO_EDGE) begin
      trip_ns = latch * 1e9 - model.td(held) * 1e9;
      fork
        #(trip_ns);
        @(posedge rst);
      join_any
      disable fork;
      if (!rst) begin
        #(began + latch * 1e9 - $realtime) cmp = 1'b1;
        if (with_chatter) begin
          #3 cmp = 1'b0;
          #2 cmp = 1'b1;
          #10 cmp = 1'b0;
          #5 cmp = 1'b1;
          #10 cmp = 1'b0;
          #1 cmp = 1'b1;
        end
      end
    end
    if (!rst)
      @(posedge rst);
    #20 cmp = model.threshold(held, 0.0) <= model.v0;
  endtask

  bit pending = 1'b0;

  always @(negedge rst)
    if (rst_n === 1'b1) begin
      rst_fall = $realtime;
      pending = 1'b1;
      latch_ns = model.latch_time(vhold, 0.0) * 1e9;
      if (latch_ns < 0.0)
        latch_ns = -1.0;
      expected = model.count_of(latch_ns * 1e-9);
      covered[expected] = 1'b1;
      comparator(vhold, chatter);
    end

  // result of each conversion and its sequence
  int results = 0;

  always @(posedge valid)
    if (rst_n === 1'b1) begin
      int window;
      int end_low;
      int end_high;
      results++;
      if (!pending) begin
        failures++;
        $display("result at %0.1f ns: valid rose with no conversion of its own", $realtime);
      end else begin
        pending = 1'b0;
        conversions++;
        if (!result_matches(expected, latch_ns, PERIOD_NS, WINDOW_NS, code, ovf)) begin
          failures++;
          $display("mismatch: conversion %0d, latch %.3f ns, model %0d, logic %0d, ovf %b",
                   conversions, latch_ns, expected, code, ovf);
        end
        window = clocks(rst_rise - rst_fall);
        end_low = latch_ns < 0.0 ? COUNTS : count_at(latch_ns - WINDOW_NS) + 3;
        end_high = latch_ns < 0.0 ? COUNTS : count_at(latch_ns + WINDOW_NS) + 3;
        end_low = end_low > COUNTS ? COUNTS : end_low;
        end_high = end_high > COUNTS ? COUNTS : end_high;
        sequence_check(clocks(rst_fall - smp_fall) == 2, "hold is not two clocks");
        sequence_check(window >= end_low && window <= end_high,
                       "counting window ends at the wrong edge");
        sequence_check(clocks($realtime - rst_rise) == 3,
                       "code is not valid three clocks after the window");
        if (asked && !tracked_within(vhold, asked_vin, LSB_V, TRACK_LSB)) begin
          failures++;
          $display("tracking: conversion %0d held %.6f V for an input of %.6f V, %.3f LSB off",
                   conversions, vhold, asked_vin, error_lsb(vhold, asked_vin, LSB_V));
        end
      end
    end

  // a conversion cut by en or rst_n gives no result
  always @(posedge pd or negedge rst_n)
    pending = 1'b0;

  task automatic wait_result();
    int seen;
    seen = results;
    fork
      wait (results != seen);
      repeat (PATIENCE) @(posedge clk);
    join_any
    disable fork;
    sequence_check(results != seen, "no result came");
  endtask

  // One conversion of v, called as the channel starts to track. aimed sets the
  // input so that the cell holds v after exactly N_SAMPLE clocks.
  task automatic convert(input real v, input bit with_chatter, input bit aimed);
    vin = aimed ? input_to_hold(v, vhold, N_SAMPLE * PERIOD_NS, TAU_NS) : v;
    chatter = with_chatter;
    wait_result();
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

  task automatic enable();
    @(negedge clk) en = 1'b1;
    @(posedge clk) en_seen = $realtime;
    wake_end = en_seen + (N_WAKE + 1) * PERIOD_NS;
  endtask

  task automatic wake_check();
    sequence_check(clocks(rst_fall - en_seen) == N_WAKE + 3,
                   "enable to conversion start is not N_WAKE + 3 clocks");
  endtask

  task automatic off_check();
    repeat (2) @(posedge clk);
    #1 sequence_check(pd && rst && !smp && !ready && !valid,
                      "en low does not return to OFF within two clocks");
  endtask

  task automatic disable_check();
    @(negedge clk) en = 1'b0;
    off_check();
  endtask

  // a conversion cut 200 clocks after its start, by en low or by reset
  task automatic interrupt(input real v, input bit by_reset);
    vin = v;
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

  // A readout's request: v is switched and start raised half a clock before the
  // edge at edge_ns, which samples it, and start falls half a clock after it.
  task automatic request_at(input realtime edge_ns, input real v);
    if (edge_ns - PERIOD_NS / 2 < $realtime)
      $fatal(1, "rs_control_tb: a request at %0.1f ns comes too late", edge_ns);
    #(edge_ns - PERIOD_NS / 2 - $realtime);
    vin = v;
    start = 1'b1;
    #(PERIOD_NS);
    start = 1'b0;
  endtask

  // the first clk edge at least half a clock away
  function automatic realtime next_edge();
    return $ceil($realtime / PERIOD_NS) * PERIOD_NS + PERIOD_NS / 2;
  endfunction

  int holds_before;
  int results_before;

  task automatic case_begin();
    holds_before = holds;
    results_before = results;
  endtask

  // long enough for every result of the case and one more conversion
  task automatic case_end(input int expected_holds, input int expected_results,
                          input string what);
    repeat (PATIENCE) @(posedge clk);
    sequence_check(holds - holds_before == expected_holds
                   && results - results_before == expected_results,
                   $sformatf("%s: %0d holds and %0d results, not %0d and %0d", what,
                             holds - holds_before, results - results_before, expected_holds,
                             expected_results));
  endtask

  // a settled input in IDLE
  task automatic idle_at(input real v);
    vin = v;
    repeat (4 * N_SAMPLE) @(posedge clk);
    sequence_check(smp && rst && !pd, "channel is not idle");
  endtask

  int  seed = 7;
  real v;

  initial begin
    reset_test();

    // every code, with the latch in mid-count and start held
    vin = input_for(0.5 * PERIOD_NS * 1e-9);
    start = 1'b1;
    enable();
    for (int n = 0; n < COUNTS; n++) begin
      convert(input_for((n + 0.5) * PERIOD_NS * 1e-9), n % 3 == 1, n != 0);
      if (n == 0)
        wake_check();
    end

    // top codes and the closing count
    for (int n = 1020; n < COUNTS; n++)
      convert(input_for((n + 0.9) * PERIOD_NS * 1e-9), 1'b1, 1'b1);
    convert(input_for((1023 * PERIOD_NS + 0.1) * 1e-9), 1'b0, 1'b1);
    convert(input_for((1023 * PERIOD_NS + 8.0) * 1e-9), 1'b1, 1'b1);
    convert(input_for((1023 * PERIOD_NS + 15.4) * 1e-9), 1'b0, 1'b1);

    // latches within the Gray window of an edge
    foreach (edges[k]) begin
      convert(input_for((edges[k] * PERIOD_NS - 0.2) * 1e-9), 1'b0, 1'b1);
      convert(input_for((edges[k] * PERIOD_NS) * 1e-9), 1'b0, 1'b1);
      convert(input_for((edges[k] * PERIOD_NS + 0.2) * 1e-9), 1'b1, 1'b1);
    end

    // overflow: latch after the window, no trip in the window, input below the ramp
    convert(input_for((COUNTS * PERIOD_NS + 2.0) * 1e-9), 1'b0, 1'b1);
    convert(input_for((COUNTS * PERIOD_NS + 3.5) * 1e-9), 1'b1, 1'b1);
    convert(0.5, 1'b0, 1'b1);
    convert(0.0, 1'b0, 1'b1);
    convert(input_for(100.5 * PERIOD_NS * 1e-9), 1'b1, 1'b1);

    // random inputs over the whole range, held by the cell as they come
    for (int i = 0; i < 200; i++) begin
      v = $dist_uniform(seed, 0, 420000) * 1e-6;
      convert(v, i % 2 == 1, 1'b0);
    end

    // one start pulse gives one conversion
    start = 1'b0;
    repeat (2 * N_SAMPLE) @(posedge clk);
    case_begin();
    chatter = 1'b1;
    request_at(next_edge(), input_for(40.5 * PERIOD_NS * 1e-9));
    case_end(1, 1, "one start pulse");

    // a start pulse in the wake-up is held until it ends
    disable_check();
    vin = input_for(500.5 * PERIOD_NS * 1e-9);
    chatter = 1'b0;
    enable();
    fork
      pulse_start(20);
      wait_result();
    join
    wake_check();

    // en low in mid-conversion
    start = 1'b1;
    interrupt(input_for(700.5 * PERIOD_NS * 1e-9), 1'b0);
    vin = input_for(600.5 * PERIOD_NS * 1e-9);
    chatter = 1'b1;
    enable();
    wait_result();
    wake_check();

    // reset in mid-conversion
    interrupt(input_for(800.5 * PERIOD_NS * 1e-9), 1'b1);
    vin = input_for(900.5 * PERIOD_NS * 1e-9);
    enable();
    wait_result();
    wake_check();

    // start in IDLE with the input switched in its clock, a small and a large step
    start = 1'b0;
    chatter = 1'b0;
    idle_at(0.05);
    case_begin();
    request_at(next_edge(), 0.07);
    case_end(1, 1, "start in IDLE, 50 to 70 mV");
    idle_at(0.05);
    case_begin();
    request_at(next_edge(), 0.4);
    case_end(1, 1, "start in IDLE, 50 to 400 mV");

    // start at SAMPLE clock 60 and in the last SAMPLE clock, merged
    idle_at(0.1);
    case_begin();
    request_at(next_edge(), 0.14);
    request_at(start_edge + 60 * PERIOD_NS, 0.12);
    case_end(1, 1, "start at SAMPLE clock 60");
    idle_at(0.1);
    case_begin();
    request_at(next_edge(), 0.14);
    request_at(start_edge + N_SAMPLE * PERIOD_NS, 0.16);
    case_end(1, 1, "start in the last SAMPLE clock");

    // start while busy, held for the next conversion
    idle_at(0.2);
    case_begin();
    request_at(next_edge(), 0.22);
    @(negedge smp);
    request_at($realtime + PERIOD_NS, 0.24);
    case_end(2, 2, "start in HOLD");
    case_begin();
    request_at(next_edge(), 0.26);
    @(negedge rst);
    request_at($realtime + 200 * PERIOD_NS, 0.28);
    case_end(2, 2, "start in CONVERT");
    case_begin();
    request_at(next_edge(), 0.3);
    @(posedge rst);
    request_at($realtime + PERIOD_NS, 0.32);
    case_end(2, 2, "start in CLOSE");
    case_begin();
    request_at(next_edge(), 0.34);
    @(posedge rst);
    request_at($realtime + 3 * PERIOD_NS, 0.36);
    case_end(2, 2, "start in DONE");

    // two starts while converting, and one while converting with one in the
    // SAMPLE that follows
    case_begin();
    request_at(next_edge(), 0.33);
    @(negedge rst);
    request_at($realtime + 100 * PERIOD_NS, 0.31);
    request_at($realtime + 200 * PERIOD_NS, 0.29);
    case_end(2, 2, "two starts while converting");
    case_begin();
    request_at(next_edge(), 0.27);
    @(negedge rst);
    request_at($realtime + 100 * PERIOD_NS, 0.25);
    @(posedge smp);
    request_at($realtime + 30 * PERIOD_NS, 0.23);
    case_end(2, 2, "start while converting and in the next SAMPLE");

    // start early and late in WAKE, and in the IDLE before the first result
    disable_check();
    vin = 0.19;
    case_begin();
    enable();
    request_at(en_seen + 20 * PERIOD_NS, 0.17);
    case_end(1, 1, "start early in WAKE");
    wake_check();
    disable_check();
    case_begin();
    enable();
    request_at(en_seen + 130 * PERIOD_NS, 0.13);
    case_end(1, 1, "start late in WAKE");
    disable_check();
    case_begin();
    enable();
    repeat (N_WAKE + N_SAMPLE) @(posedge clk);
    request_at(next_edge(), 0.11);
    case_end(1, 1, "start in the IDLE after WAKE");

    // en low in CLOSE and in DONE: no result, OFF, every request cleared, and
    // the next request converts
    case_begin();
    request_at(next_edge(), 0.09);
    @(negedge rst);
    request_at($realtime + 100 * PERIOD_NS, 0.1);
    @(posedge rst);
    @(negedge clk) en = 1'b0;
    off_check();
    case_end(1, 0, "en low in CLOSE");
    case_begin();
    enable();
    repeat (N_WAKE + N_SAMPLE) @(posedge clk);
    case_end(0, 0, "enable after en low in CLOSE, no start");
    case_begin();
    request_at(next_edge(), 0.12);
    case_end(1, 1, "start after en low in CLOSE");
    case_begin();
    request_at(next_edge(), 0.08);
    @(posedge rst);
    repeat (2) @(posedge clk);
    @(negedge clk) en = 1'b0;
    off_check();
    case_end(1, 0, "en low in DONE");
    case_begin();
    enable();
    request_at(next_edge(), 0.06);
    case_end(1, 1, "start after en low in DONE");

    for (int n = 0; n <= OVERFLOW; n++)
      if (!covered[n])
        $fatal(1, "rs_control_tb: the stimulus never reached code %0d", n);

    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $display("conversions = %0d", conversions);
    $finish(0);
  end

endmodule
