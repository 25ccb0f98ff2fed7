`timescale 1ns / 1ps

module rs_control_gates_tb;

  localparam real PERIOD_NS = 16.0;
  localparam int  SPAN_PS   = 1000;
  localparam int  STEP_PS   = 10;
  localparam int  STEPS     = 2 * SPAN_PS / STEP_PS + 1;
  localparam int  CLOSE     = 1024;
  localparam int  PATIENCE  = 2000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic       pd;
  logic       smp;
  logic       rst;
  logic [9:0] code;
  logic       ovf;
  logic       valid;
  logic       ready;

  int failures    = 0;
  int conversions = 0;
  int edges [3] = '{512, 1023, CLOSE};
  string sdf;

  rs_control dut (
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

  // annotate before the first event
  initial begin
    if (!$value$plusargs("sdf=%s", sdf))
      $fatal(1, "rs_control_gates_tb: no +sdf=FILE given");
    $sdf_annotate(sdf, dut);
  end

  always #(PERIOD_NS / 2) clk = ~clk;

  realtime last_edge = 0.0;
  always @(posedge clk) last_edge = $realtime;

  typedef enum {RAMP, RESULT, READY} output_t;

  task automatic wait_for(input string what, input output_t which, input logic level);
    logic now;
    for (int count = 0; ; count++) begin
      case (which)
        RAMP:    now = rst;
        RESULT:  now = valid;
        default: now = ready;
      endcase
      if (now === level)
        return;
      if (count == PATIENCE)
        $fatal(1, "rs_control_gates_tb: no %s within %0d clock edges", what, PATIENCE);
      @(posedge clk or rst or valid or ready);
    end
  endtask

  // Overflow ranks above every code, so a later cmp edge never gives a lower rank.
  function automatic int rank(input logic [9:0] value, input logic flag);
    return flag ? 1024 : int'(value);
  endfunction

  function automatic bit allowed(input int count, input logic [9:0] value, input logic flag);
    if (count == CLOSE)
      return (!flag && (value == 10'd1022 || value == 10'd1023)) || (flag && value == 10'd1023);
    return !flag && (value == 10'(count - 1) || value == 10'(count));
  endfunction

  // one conversion, cmp rising offset_ps after edge count of the ramp's release
  task automatic convert(input int count, input int offset_ps, output logic [9:0] value,
                         output logic flag);
    realtime release_edge;
    realtime trip;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;

    wait_for("ramp release", RAMP, 1'b0);
    release_edge = last_edge;
    trip = release_edge + count * PERIOD_NS + offset_ps / 1000.0;
    #(trip - $realtime) cmp = 1'b1;

    wait_for("ramp reset", RAMP, 1'b1);
    #20 cmp = 1'b0;

    wait_for("result", RESULT, 1'b1);
    @(negedge clk);
    value = code;
    flag  = ovf;
    conversions++;
  endtask

  initial begin
    logic [9:0] value;
    logic       flag;
    int         previous;
    int         crossing;

    #40 rst_n = 1'b1;
    @(negedge clk) en = 1'b1;
    wait_for("wake-up", READY, 1'b1);

    foreach (edges[index]) begin
      previous = -1;
      crossing = 0;
      for (int step = 0; step < STEPS; step++) begin
        int offset_ps;
        bit ok;
        offset_ps = step * STEP_PS - SPAN_PS;
        convert(edges[index], offset_ps, value, flag);

        // the sweep must start below the edge and end above it
        ok = (^{value, flag}) !== 1'bx && allowed(edges[index], value, flag);
        if (step == 0)
          ok &= rank(value, flag) == edges[index] - 1;
        if (step == STEPS - 1)
          ok &= rank(value, flag) == edges[index];
        if (ok && rank(value, flag) < previous)
          ok = 0;
        if (ok && rank(value, flag) > previous && step > 0)
          crossing = offset_ps;
        if (!ok) begin
          failures++;
          $display("miss: edge %0d, cmp %0d ps, code %0d, ovf %b", edges[index], offset_ps,
                   value, flag);
        end
        previous = rank(value, flag);
      end
      $display("edge %0d: the code steps up with cmp %0d ps after the edge", edges[index],
               crossing);
    end

    $display("failures = %0d", failures);
    $display("conversions = %0d", conversions);
    $finish(0);
  end

endmodule
