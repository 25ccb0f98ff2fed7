`timescale 1ns / 1ps

module rs_control
  import rs_control_pkg::*;
#(
    parameter int N_CHANNELS = 1,
    parameter int N_WAKE     = 144,
    parameter int N_SAMPLE   = 120
) (
    input  logic                            clk,
    input  logic                            rst_n,
    input  logic                            en,
    input  logic                            start,
    input  logic [N_CHANNELS-1:0]           cmp,
    output logic                            pd,
    output logic                            smp,
    output logic                            rst,
    output logic [CODE_BITS*N_CHANNELS-1:0] code,
    output logic [N_CHANNELS-1:0]           ovf,
    output logic                            valid,
    output logic                            ready
);

  typedef enum logic [2:0] {
    OFF, WAKE, IDLE, SAMPLE, HOLD, CONVERT, CLOSE, DONE
  } state_t;

  localparam int TIMER_BITS = $clog2(N_WAKE > 2 ? N_WAKE : 2);
  localparam int TRACK_BITS = $clog2(N_SAMPLE > 2 ? N_SAMPLE : 2);
  localparam logic [TRACK_BITS-1:0] TRACK_LAST = TRACK_BITS'(N_SAMPLE - 1);

  state_t                          state;
  state_t                          state_next;
  logic [TIMER_BITS-1:0]           timer;
  logic [TRACK_BITS-1:0]           track;
  logic                            enabled;
  logic                            start_last;
  logic                            rising;
  logic                            request;
  logic                            wanted;
  logic                            tracking;
  logic                            tracked;
  logic                            arm;
  logic                            clear_n;
  logic                            full;
  logic [CODE_BITS-1:0]            gray;
  logic [CODE_BITS*N_CHANNELS-1:0] latched;
  logic [N_CHANNELS-1:0]           done_sync;

  // control inputs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enabled    <= 1'b0;
      start_last <= 1'b0;
    end else begin
      enabled    <= en;
      start_last <= start;
    end

  // start and en act on the edge that samples them. A start raised in the last
  // tracking clock must restart the count before smp falls, which a registered
  // start would see one edge too late.
  assign rising   = start & ~start_last;
  assign wanted   = request | start;
  assign tracking = state == WAKE || state == IDLE || state == SAMPLE;
  assign tracked  = track == TRACK_LAST && !rising;

  // one request, merged with every later start until its hold
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      request <= 1'b0;
    else if (!en)
      request <= 1'b0;
    else if (rising)
      request <= 1'b1;
    else if (state_next == HOLD && state != HOLD)
      request <= 1'b0;

  // tracking clocks since smp rose or since the last start
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      track <= '0;
    else if (rising || !tracking)
      track <= '0;
    else if (track != TRACK_LAST)
      track <= track + 1'b1;

  // sequence
  always_comb begin
    state_next = state;
    case (state)
      OFF:     if (enabled) state_next = WAKE;
      WAKE:    if (timer == TIMER_BITS'(N_WAKE - 1))
                 state_next = state_t'(!wanted ? IDLE : tracked ? HOLD : SAMPLE);
      IDLE:    if (wanted) state_next = SAMPLE;
      SAMPLE:  if (tracked) state_next = state_t'(wanted ? HOLD : IDLE);
      HOLD:    if (timer == TIMER_BITS'(1)) state_next = CONVERT;
      CONVERT: if (full || &done_sync) state_next = CLOSE;
      CLOSE:   if (timer == TIMER_BITS'(1)) state_next = DONE;
      DONE:    state_next = SAMPLE;
      default: state_next = OFF;
    endcase
    if (!en)
      state_next = OFF;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      timer <= '0;
    end else begin
      state <= state_next;
      timer <= state_next == state ? timer + 1'b1 : '0;
    end

  // analog controls, registered so they never glitch
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pd      <= 1'b1;
      smp     <= 1'b0;
      rst     <= 1'b1;
      arm     <= 1'b0;
      clear_n <= 1'b0;
      ready   <= 1'b0;
    end else begin
      pd      <= state_next == OFF;
      smp     <= state_next == WAKE || state_next == IDLE || state_next == SAMPLE;
      rst     <= state_next != CONVERT;
      arm     <= state_next == CONVERT;
      clear_n <= state_next == CONVERT || state_next == CLOSE || state_next == DONE;
      ready   <= state_next != OFF && state_next != WAKE;
    end

  // count
  rs_gray_counter counter (
      .clk  (clk),
      .rst_n(rst_n),
      .zero (state == HOLD || state == OFF),
      .step (state == CONVERT && state_next == CONVERT),
      .gray (gray),
      .full (full)
  );

  // channel latches
  for (genvar channel = 0; channel < N_CHANNELS; channel++) begin : channels
    rs_channel_latch latch (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp[channel]),
        .arm      (arm),
        .clear_n  (clear_n),
        .gray     (gray),
        .latched  (latched[CODE_BITS*channel+:CODE_BITS]),
        .done_sync(done_sync[channel])
    );
  end

  // result, read at the end of DONE once every done flag has crossed; en low in
  // DONE discards it
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code  <= '0;
      ovf   <= '0;
      valid <= 1'b0;
    end else if (state == DONE && state_next == SAMPLE) begin
      for (int channel = 0; channel < N_CHANNELS; channel++) begin
        code[CODE_BITS*channel+:CODE_BITS] <= done_sync[channel]
            ? gray_to_binary(latched[CODE_BITS*channel+:CODE_BITS]) : CODE_FULL;
        ovf[channel] <= ~done_sync[channel];
      end
      valid <= 1'b1;
    end else if (state_next == HOLD || state_next == OFF) begin
      valid <= 1'b0;
    end

endmodule
