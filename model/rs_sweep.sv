`timescale 1ns / 1ps

module rs_sweep;

  localparam real LSB           = 400e-3 / 1024;
  localparam int  STEPS_PER_LSB = 16;
  localparam int  MAX_STEPS     = 2 * 1024 * STEPS_PER_LSB;

  rs_model model ();

  // Every step prints "vhold_v code", with code 1024 for overflow, and the sweep
  // closes with "end STEPS". Steps below the ramp's start are left out, because
  // the comparator is high before the conversion there and the logic reads
  // overflow. The sweep stops at the first overflow above a converted step.
  initial begin
    real vhold;
    int  code;
    int  steps;
    bit  converted;
    wait (model.loaded);
    model.noise = 0;
    converted = 1'b0;
    steps = 0;
    for (int step = 0; step < MAX_STEPS; step++) begin
      vhold = step * LSB / STEPS_PER_LSB;
      code = model.code_of(vhold);
      if (code < model.OVERFLOW)
        converted = 1'b1;
      if (converted) begin
        $display("%.15f %0d", vhold, code);
        steps++;
      end
      if (converted && code == model.OVERFLOW)
        break;
    end
    if (!converted || code < model.OVERFLOW)
      $fatal(1, "rs_sweep: no overflow within %0d steps", MAX_STEPS);
    $display("end %0d", steps);
    $finish(0);
  end

endmodule
