`timescale 1ns / 1ps

module rs_model;

  localparam int  MAX_LOADS = 15;
  localparam int  COUNTS    = 1024;
  localparam int  OVERFLOW  = COUNTS;
  localparam real NO_EDGE   = -1.0;

  // parameters in SI units, replaced from +params=FILE
  real    clock_period = 16e-9;
  real    v0           = 8e-3;
  real    slope        = 24.4140625e3;
  real    curvature    = 0.0;
  real    step_v       = 10e-6;
  integer loads        = MAX_LOADS;
  real    load_level [1:MAX_LOADS];
  real    vos          = 0.0;
  real    shift_0      = 0.0;
  real    shift_1      = 0.0;
  real    shift_2      = 0.0;
  real    shift_3      = 0.0;
  real    td_0         = 60e-9;
  real    td_1         = 0.0;
  real    td_2         = 0.0;
  real    td_3         = 0.0;
  real    noise_v      = 0.1e-3;
  integer noise        = 1;
  integer seed         = 1;

  bit     loaded = 1'b0;
  real    trip_level [1:MAX_LOADS];

  // comparator terms against the held voltage
  function real shift(input real vhold);
    return shift_0 + shift_1 * vhold + shift_2 * vhold ** 2 + shift_3 * vhold ** 3;
  endfunction

  function real td(input real vhold);
    return td_0 + td_1 * vhold + td_2 * vhold ** 2 + td_3 * vhold ** 3;
  endfunction

  function real threshold(input real vhold, input real noise_draw);
    return vhold + vos + shift(vhold) + noise_draw;
  endfunction

  function real noise_draw();
    if (noise == 0)
      return 0.0;
    return noise_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // time at which v0 + slope t + curvature t^2 reaches level
  function real ramp_time(input real level);
    real rise;
    real discriminant;
    rise = level - v0;
    discriminant = slope ** 2 + 4.0 * curvature * rise;
    if (rise <= 0.0)
      return 0.0;
    if (discriminant < 0.0)
      return 1.0;
    return 2.0 * rise / (slope + $sqrt(discriminant));
  endfunction

  // Loads at or below v0 are high before the start and give no step. A load
  // that trips moves the ramp by step_v from then on.
  function real trip_time(input real level);
    real t;
    real steps;
    t = 0.0;
    steps = 0.0;
    if (level <= v0)
      return NO_EDGE;
    for (int i = 1; i <= loads; i++) begin
      if (trip_level[i] > v0) begin
        if (level <= trip_level[i])
          break;
        t = max(t, ramp_time(trip_level[i] - steps));
        steps = steps + step_v;
      end
    end
    return max(t, ramp_time(level - steps));
  endfunction

  // The ramp is reset at the end of the window, so a later trip gives no edge.
  function real latch_time(input real vhold, input real noise_draw);
    real trip;
    trip = trip_time(threshold(vhold, noise_draw));
    if (trip == NO_EDGE || trip >= COUNTS * clock_period)
      return NO_EDGE;
    return trip + td(vhold);
  endfunction

  // count n is held from the n-th to the (n+1)-th clock edge after the start
  function int count_of(input real latch);
    real count;
    if (latch < 0.0)
      return OVERFLOW;
    count = $floor(latch / clock_period);
    if (count >= COUNTS)
      return OVERFLOW;
    return $rtoi(count);
  endfunction

  function int code_of(input real vhold);
    return count_of(latch_time(vhold, noise_draw()));
  endfunction

  function real max(input real a, input real b);
    return a > b ? a : b;
  endfunction

  // parameter file
  task automatic set_parameter(input string name, input real value);
    bit found;
    found = 1'b1;
    if (name == "clock_period") clock_period = value;
    else if (name == "v0") v0 = value;
    else if (name == "slope") slope = value;
    else if (name == "curvature") curvature = value;
    else if (name == "step_v") step_v = value;
    else if (name == "loads") loads = $rtoi(value);
    else if (name == "vos") vos = value;
    else if (name == "shift_0") shift_0 = value;
    else if (name == "shift_1") shift_1 = value;
    else if (name == "shift_2") shift_2 = value;
    else if (name == "shift_3") shift_3 = value;
    else if (name == "td_0") td_0 = value;
    else if (name == "td_1") td_1 = value;
    else if (name == "td_2") td_2 = value;
    else if (name == "td_3") td_3 = value;
    else if (name == "noise_v") noise_v = value;
    else if (name == "noise") noise = $rtoi(value);
    else if (name == "seed") seed = $rtoi(value);
    else begin
      found = 1'b0;
      for (int i = 1; i <= MAX_LOADS; i++)
        if (name == $sformatf("load_%0d", i)) begin
          load_level[i] = value;
          found = 1'b1;
        end
    end
    if (!found)
      $fatal(1, "rs_model: unknown parameter %s", name);
  endtask

  task automatic read_parameters(input string path);
    int    file;
    int    line_number;
    int    fields;
    string line;
    string name;
    string rest;
    real   value;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "rs_model: cannot open %s", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      name = "";
      fields = $sscanf(line, "%s %g %s", name, value, rest);
      if (fields <= 0 || name.substr(0, 0) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "rs_model: %s line %0d is not a name and a number", path, line_number);
      set_parameter(name, value);
    end
    $fclose(file);
  endtask

  task automatic check_parameters();
    if (clock_period <= 0.0 || slope <= 0.0 || noise_v < 0.0)
      $fatal(1, "rs_model: clock_period and slope must be positive and noise_v not negative");
    if (loads < 0 || loads > MAX_LOADS)
      $fatal(1, "rs_model: loads must lie in 0 to %0d", MAX_LOADS);
  endtask

  // trip levels in rising order
  task automatic sort_loads();
    real level;
    for (int i = 1; i <= loads; i++)
      trip_level[i] = load_level[i];
    for (int i = 2; i <= loads; i++) begin
      level = trip_level[i];
      for (int j = i - 1; j >= 1 && trip_level[j] > level; j--) begin
        trip_level[j+1] = trip_level[j];
        trip_level[j] = level;
      end
    end
  endtask

  initial begin
    string path;
    for (int i = 1; i <= MAX_LOADS; i++)
      load_level[i] = 50e-3 + 25e-3 * (i - 1);
    if ($value$plusargs("params=%s", path))
      read_parameters(path);
    check_parameters();
    sort_loads();
    loaded = 1'b1;
  end

endmodule
