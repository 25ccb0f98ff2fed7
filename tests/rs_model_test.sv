`timescale 1ns / 1ps

module rs_model_test;

  localparam real LSB = 400e-3 / 1024;
  localparam real T   = 16e-9;

  rs_model model ();

  int failed = 0;

  task automatic expect_code(input real vhold, input int expected, input string what);
    int code;
    code = model.code_of(vhold);
    if (code != expected) begin
      failed++;
      $display("FAIL %s: code %0d, expected %0d", what, code, expected);
    end
  endtask

  task automatic expect_near(input real value, input real expected, input real tolerance,
                             input string what);
    if (value < expected - tolerance || value > expected + tolerance) begin
      failed++;
      $display("FAIL %s: %g, expected %g", what, value, expected);
    end
  endtask

  task automatic defaults_test();
    expect_near(model.v0, 8e-3, 1e-12, "default v0");
    expect_near(model.slope, 24414.0625, 1e-6, "default slope");
    expect_near(model.td_0, 60e-9, 1e-18, "default delay");
    expect_near(model.noise_v, 0.1e-3, 1e-12, "default noise");
    expect_near(model.loads, 15, 0, "default load count");
    expect_near(model.trip_level[1], 50e-3, 1e-12, "lowest default load");
    expect_near(model.trip_level[15], 400e-3, 1e-12, "highest default load");
    expect_near(model.noise, 1, 0, "noise on by default");
  endtask

  task automatic ideal_test();
    real sum;
    real squares;
    real draw;

    // file values took effect
    expect_near(model.v0, 0.0, 0.0, "v0 from the file");
    expect_near(model.loads, 0, 0, "loads from the file");

    // one LSB a count
    expect_code(0.5 * LSB, 0, "first code");
    expect_code(100.5 * LSB, 100, "code 100");
    expect_code(1023.5 * LSB, 1023, "last code");
    expect_code(1024.5 * LSB, model.OVERFLOW, "past full scale");
    expect_code(-1e-3, model.OVERFLOW, "below the ramp start");

    // count boundaries
    expect_near(model.count_of(5 * T + 1e-12), 5, 0, "just after edge 5");
    expect_near(model.count_of(5 * T - 1e-12), 4, 0, "just before edge 5");
    expect_near(model.count_of(1024 * T - 1e-12), 1023, 0, "just before the closing edge");
    expect_near(model.count_of(1024 * T + 1e-12), model.OVERFLOW, 0, "just after the closing edge");

    // delay, offset, shift and ramp start, each with its sign
    model.td_0 = T;
    expect_code(100.5 * LSB, 101, "one count of delay");
    model.td_0 = 0.0;
    model.td_1 = 2 * T / 0.1;
    expect_code(250.5 * LSB, 252, "delay growing with level");
    model.td_1 = 0.0;
    model.vos = 2 * LSB;
    expect_code(100.5 * LSB, 102, "positive offset");
    model.vos = 0.0;
    model.shift_1 = 0.01;
    expect_code(500.5 * LSB, 505, "shift growing with level");
    model.shift_1 = 0.0;
    model.v0 = 10 * LSB;
    expect_code(100.5 * LSB, 90, "ramp starting at 10 LSB");
    model.v0 = 0.0;

    // latch past the window after a trip inside it
    model.td_0 = 2 * T;
    expect_code(1023.5 * LSB, model.OVERFLOW, "latch after the window");
    model.td_0 = 0.0;

    // curvature: t = 2 v / (s + sqrt(s^2 + 4 k v)) at 0.2 V is 510.29 counts
    model.curvature = 1e7;
    expect_code(0.2, 510, "curved ramp");
    model.curvature = 0.0;

    // load steps above their level only
    model.loads = 3;
    model.load_level[1] = 50e-3;
    model.load_level[2] = 50e-3;
    model.load_level[3] = 50e-3;
    model.step_v = LSB;
    model.sort_loads();
    expect_code(100.5 * LSB, 100, "below the loads");
    expect_code(200.5 * LSB, 197, "above three loads");
    model.load_level[1] = 300e-3;
    model.sort_loads();
    expect_code(200.5 * LSB, 198, "above two of three loads");
    model.loads = 0;
    model.sort_loads();

    // noise of one LSB sigma
    model.noise = 1;
    model.noise_v = LSB;
    sum = 0.0;
    squares = 0.0;
    repeat (4000) begin
      draw = model.noise_draw();
      sum += draw;
      squares += draw * draw;
    end
    expect_near(sum / 4000, 0.0, 0.05 * LSB, "noise mean");
    expect_near($sqrt(squares / 4000), LSB, 0.05 * LSB, "noise sigma");
    model.noise = 0;
  endtask

  initial begin
    wait (model.loaded);
    if ($test$plusargs("defaults"))
      defaults_test();
    else
      ideal_test();
    if (failed != 0)
      $fatal(1, "rs_model_test: %0d cases failed", failed);
    $display("rs_model_test: pass");
    $finish(0);
  end

endmodule
