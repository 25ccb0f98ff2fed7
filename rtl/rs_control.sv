`timescale 1ns / 1ps

module rs_control
  import rs_control_pkg::*;
#(
    parameter int N_CHANNELS = 1,
    parameter int N_WAKE     = 144,
    parameter int N_SAMPLE   = 96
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

  localparam int TIMER_BITS = $clog2(N_WAKE > N_SAMPLE ? N_WAKE : N_SAMPLE);

  state_t                          state;
  state_t                          state_next;
  logic [TIMER_BITS-1:0]           timer;
  logic                            enabled;
  logic                            start_level;
  logic                            start_last;
  logic                            request;
  logic                            go;
  logic                            arm;
  logic                            clear_n;
  logic                            full;
  logic [CODE_BITS-1:0]            gray;
  logic [CODE_BITS*N_CHANNELS-1:0] latched;
  logic [N_CHANNELS-1:0]           done_sync;

  // control inputs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enabled     <= 1'b0;
      start_level <= 1'b0;
      start_last  <= 1'b0;
    end else begin
      enabled     <= en;
      start_level <= start;
      start_last  <= start_level;
    end

  // A rising start is remembered until the next conversion begins, and a start
  // still high when the channel is free begins another one.
  assign go = request | start_level;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      request <= 1'b0;
    else if (!enabled || (state_next == HOLD && state != HOLD))
      request <= 1'b0;
    else if (start_level && !start_last)
      request <= 1'b1;

  // sequence
  always_comb begin
    state_next = state;
    case (state)
      OFF:     state_next = WAKE;
      WAKE:    if (timer == TIMER_BITS'(N_WAKE - 1)) state_next = state_t'(go ? HOLD : IDLE);
      IDLE:    if (go) state_next = HOLD;
      SAMPLE:  if (timer == TIMER_BITS'(N_SAMPLE - 1)) state_next = state_t'(go ? HOLD : IDLE);
      HOLD:    if (timer == TIMER_BITS'(1)) state_next = CONVERT;
      CONVERT: if (full || &done_sync) state_next = CLOSE;
      CLOSE:   if (timer == TIMER_BITS'(1)) state_next = DONE;
      DONE:    state_next = SAMPLE;
      default: state_next = OFF;
    endcase
    if (!enabled)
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

  // result, read in DONE once every done flag has crossed
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code  <= '0;
      ovf   <= '0;
      valid <= 1'b0;
    end else if (state == DONE) begin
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
