`timescale 1ns / 1ps

package rs_check_pkg;

  localparam int OVERFLOW = 1024;

  // The count is Gray code, so a latch within window_ns of a clock edge may take
  // the count on either side of that edge. At the closing edge (1024) the two
  // sides are code 1023 and overflow.
  function automatic bit result_matches(input int expected, input real latch_ns,
                                        input real period_ns, input real window_ns,
                                        input logic [9:0] code, input logic ovf);
    int  reported;
    int  edge_index;
    real distance;
    if ((^{code, ovf}) === 1'bx)
      return 1'b0;
    if (ovf && code != 10'd1023)
      return 1'b0;
    reported = ovf ? OVERFLOW : int'(code);
    if (reported == expected)
      return 1'b1;
    if (latch_ns < 0.0)
      return 1'b0;
    edge_index = $rtoi($floor(latch_ns / period_ns + 0.5));
    distance = latch_ns - edge_index * period_ns;
    if (distance < 0.0)
      distance = -distance;
    if (edge_index < 1 || edge_index > OVERFLOW || distance > window_ns)
      return 1'b0;
    return (expected == edge_index - 1 || expected == edge_index)
        && (reported == edge_index - 1 || reported == edge_index);
  endfunction

  // a garbled argument gives NaN, which no check below accepts
  function automatic real not_a_number();
    real zero;
    zero = 0.0;
    return zero / zero;
  endfunction

  // storage cell as an RC: the level reached from v_from after elapsed_ns of
  // tracking a constant v_to
  function automatic real settled(input real v_from, input real v_to, input real elapsed_ns,
                                  input real tau_ns);
    if (!(tau_ns > 0.0) || !(elapsed_ns >= 0.0))
      return not_a_number();
    return v_to + (v_from - v_to) * $exp(-elapsed_ns / tau_ns);
  endfunction

  // input that brings the cell from v_from to target in elapsed_ns
  function automatic real input_to_hold(input real target, input real v_from,
                                        input real elapsed_ns, input real tau_ns);
    real left;
    if (!(tau_ns > 0.0) || !(elapsed_ns > 0.0))
      return not_a_number();
    left = $exp(-elapsed_ns / tau_ns);
    return (target - v_from * left) / (1.0 - left);
  endfunction

  function automatic real error_lsb(input real held, input real vin, input real lsb);
    real error;
    if (!(lsb > 0.0))
      return not_a_number();
    error = (held - vin) / lsb;
    return error < 0.0 ? -error : error;
  endfunction

  // held level within limit_lsb of its input, never for NaN
  function automatic bit tracked_within(input real held, input real vin, input real lsb,
                                        input real limit_lsb);
    return error_lsb(held, vin, lsb) <= limit_lsb;
  endfunction

  // Edge where smp must fall for a conversion: N_SAMPLE clocks after its last
  // start if the channel was tracking at that start, else after smp rose, and
  // never before the end of the wake-up.
  function automatic real hold_due(input bit start_seen, input bit start_tracking,
                                   input real start_ns, input real smp_rise_ns,
                                   input real wake_end_ns, input int n_sample,
                                   input real period_ns);
    real due;
    due = (start_seen && start_tracking ? start_ns : smp_rise_ns) + n_sample * period_ns;
    return due > wake_end_ns ? due : wake_end_ns;
  endfunction

endpackage
