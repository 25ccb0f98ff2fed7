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

  // each value differs from its default and from every other parameter's
  task automatic file_test();
    real levels [1:15];
    real sorted [1:9];
    levels = '{0.3125, 0.0625, 0.2375, 0.1125, 0.3875, 0.0875, 0.1875, 0.2625, 0.1375,
               0.3375, 0.2125, 0.3625, 0.1625, 0.2875, 0.0725};
    sorted = '{0.0625, 0.0875, 0.1125, 0.1375, 0.1875, 0.2375, 0.2625, 0.3125, 0.3875};
    expect_near(model.clock_period, 17.5e-9, 17.5e-21, "clock_period");
    expect_near(model.v0, 3.25e-3, 3.25e-15, "v0");
    expect_near(model.slope, 25123.5, 25123.5e-12, "slope");
    expect_near(model.curvature, -4.5e5, 4.5e-7, "curvature");
    expect_near(model.step_v, -6.75e-6, 6.75e-18, "step_v");
    expect_near(model.loads, 9, 0, "loads");
    for (int i = 1; i <= 15; i++)
      expect_near(model.load_level[i], levels[i], levels[i] * 1e-12, $sformatf("load_%0d", i));
    for (int i = 1; i <= 9; i++)
      expect_near(model.trip_level[i], sorted[i], sorted[i] * 1e-12,
                  $sformatf("trip level %0d in rising order", i));
    expect_near(model.vos, 0.65e-3, 0.65e-15, "vos");
    expect_near(model.shift_0, 1.5e-5, 1.5e-17, "shift_0");
    expect_near(model.shift_1, -2.5e-4, 2.5e-16, "shift_1");
    expect_near(model.shift_2, 3.5e-3, 3.5e-15, "shift_2");
    expect_near(model.shift_3, -4.5e-2, 4.5e-14, "shift_3");
    expect_near(model.td_0, 1.15e-7, 1.15e-19, "td_0");
    expect_near(model.td_1, 2.5e-8, 2.5e-20, "td_1");
    expect_near(model.td_2, -3.5e-8, 3.5e-20, "td_2");
    expect_near(model.td_3, 4.5e-8, 4.5e-20, "td_3");
    expect_near(model.noise_v, 0.17e-3, 0.17e-15, "noise_v");
    expect_near(model.noise, 2, 0, "noise");
    expect_near(model.seed, 77, 0, "seed");
  endtask

  initial begin
    wait (model.loaded);
    if ($test$plusargs("defaults"))
      defaults_test();
    else if ($test$plusargs("every_parameter"))
      file_test();
    else
      ideal_test();
    if (failed != 0)
      $fatal(1, "rs_model_test: %0d cases failed", failed);
    $display("rs_model_test: pass");
    $finish(0);
  end

endmodule
