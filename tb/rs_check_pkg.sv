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

endpackage
