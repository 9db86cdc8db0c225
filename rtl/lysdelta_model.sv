// lysdelta real-number model
`timescale 1ns/1ps

module lysdelta_model;

  localparam int  Grid        = 7;
  localparam int  Codes       = 64;
  localparam int  StartCycles = 4;
  localparam int  DoneLimit   = 200;
  localparam real Unset       = 1.0e300;
  localparam real Limit       = 10.0;
  localparam real Pi          = 3.14159265358979;

  // file parameters
  real half_scale, quantizer_threshold;
  real input_dc, input_amplitude, input_periods, record_cycles, cycles, seed_value;
  real a_in [1:2], a_fb [1:2], a_prev [1:2], leak_other [1:2], gain [1:2], charge_factor [1:2], offset [1:2];
  real output_square [1:2], output_odd [1:2], trip_supply [1:2];
  real supply_recovery [1:2], supply_rise [1:2], supply_fall [1:2];
  real supply_integrate [1:2], supply_autozero [1:2], supply_start [1:2];
  real noise_input [1:2], noise_x [1:2], noise_g [1:2];
  real table_span [1:2], table_step [1:2];
  real replica [0:Codes-1];
  real step [1:2][0:Grid-1][0:Grid-1];

  // loop state
  real x [1:2];
  real supply [1:2];
  real u, v, v_previous;
  integer seed;

  // clock, start and the search
  logic       clk   = 1'b0;
  logic       start = 1'b0;
  logic       cmp   = 1'b0;
  logic [5:0] code;
  logic       done, ren, cen;

  always #20 clk = ~clk;

  lysdelta_cal search (
    .clk   (clk),
    .start (start),
    .cmp   (cmp),
    .code  (code),
    .done  (done),
    .ren   (ren),
    .cen   (cen)
  );

  // Strobe the replica comparator in the half cycle that the search enables
  always @(negedge clk) begin
    if (cen) cmp <= replica[code] > 0.0;
  end

  // Read parameters
  task automatic set_stage(input string base, input int s, input real value, output bit known);
    known = 1'b1;
    if      (base == "a_in")             a_in[s] = value;
    else if (base == "a_fb")             a_fb[s] = value;
    else if (base == "a_prev")           a_prev[s] = value;
    else if (base == "leak_other")       leak_other[s] = value;
    else if (base == "gain")             gain[s] = value;
    else if (base == "charge_factor")    charge_factor[s] = value;
    else if (base == "offset")           offset[s] = value;
    else if (base == "output_square")    output_square[s] = value;
    else if (base == "output_odd")       output_odd[s] = value;
    else if (base == "trip_supply")      trip_supply[s] = value;
    else if (base == "supply_recovery")  supply_recovery[s] = value;
    else if (base == "supply_rise")      supply_rise[s] = value;
    else if (base == "supply_fall")      supply_fall[s] = value;
    else if (base == "supply_integrate") supply_integrate[s] = value;
    else if (base == "supply_autozero")  supply_autozero[s] = value;
    else if (base == "supply_start")     supply_start[s] = value;
    else if (base == "noise_input")       noise_input[s] = value;
    else if (base == "noise_x")          noise_x[s] = value;
    else if (base == "noise_g")          noise_g[s] = value;
    else if (base == "table_span")       table_span[s] = value;
    else if (base == "table_step")       table_step[s] = value;
    else                                 known = 1'b0;
  endtask

  task automatic set_value(input string name, input real value);
    bit    known;
    string base;
    int    s;
    known = 1'b1;
    if      (name == "half_scale")          half_scale = value;
    else if (name == "quantizer_threshold") quantizer_threshold = value;
    else if (name == "input_dc")            input_dc = value;
    else if (name == "input_amplitude")     input_amplitude = value;
    else if (name == "input_periods")       input_periods = value;
    else if (name == "record_cycles")       record_cycles = value;
    else if (name == "cycles")              cycles = value;
    else if (name == "seed")                seed_value = value;
    else if (name.len() > 1 && (name[name.len()-1] == "1" || name[name.len()-1] == "2")) begin
      base = name.substr(0, name.len() - 2);
      s = name[name.len()-1] - "0";
      set_stage(base, s, value, known);
    end else known = 1'b0;
    if (!known) $fatal(1, "model: unknown parameter %s", name);
  endtask

  task automatic clear;
    half_scale = Unset; quantizer_threshold = Unset;
    input_dc = Unset; input_amplitude = Unset; input_periods = Unset; record_cycles = Unset;
    cycles = Unset; seed_value = Unset;
    for (int s = 1; s <= 2; s++) begin
      a_in[s] = Unset; a_fb[s] = Unset; a_prev[s] = Unset; leak_other[s] = Unset; gain[s] = Unset;
      charge_factor[s] = Unset; offset[s] = Unset; output_square[s] = Unset; output_odd[s] = Unset;
      trip_supply[s] = Unset;
      supply_recovery[s] = Unset; supply_rise[s] = Unset; supply_fall[s] = Unset;
      supply_integrate[s] = Unset; supply_autozero[s] = Unset; supply_start[s] = Unset;
      noise_input[s] = Unset; noise_x[s] = Unset; noise_g[s] = Unset; table_span[s] = Unset; table_step[s] = Unset;
      for (int i = 0; i < Grid; i++)
        for (int j = 0; j < Grid; j++) step[s][i][j] = Unset;
    end
    for (int c = 0; c < Codes; c++) replica[c] = Unset;
  endtask

  function automatic bit missing;
    missing = half_scale == Unset || quantizer_threshold == Unset || input_dc == Unset
           || input_amplitude == Unset || input_periods == Unset || record_cycles == Unset
           || cycles == Unset || seed_value == Unset;
    for (int s = 1; s <= 2; s++) begin
      missing |= a_in[s] == Unset || a_fb[s] == Unset || a_prev[s] == Unset || leak_other[s] == Unset || gain[s] == Unset
              || charge_factor[s] == Unset || offset[s] == Unset || output_square[s] == Unset
              || output_odd[s] == Unset || trip_supply[s] == Unset
              || supply_recovery[s] == Unset || supply_rise[s] == Unset || supply_fall[s] == Unset
              || supply_integrate[s] == Unset || supply_autozero[s] == Unset
              || supply_start[s] == Unset || noise_input[s] == Unset || noise_x[s] == Unset
              || noise_g[s] == Unset || table_span[s] == Unset || table_step[s] == Unset;
      for (int i = 0; i < Grid; i++)
        for (int j = 0; j < Grid; j++) missing |= step[s][i][j] == Unset;
    end
    for (int c = 0; c < Codes; c++) missing |= replica[c] == Unset;
  endfunction

  task automatic read_parameters(input string path);
    integer fd, count, s, i, j;
    string  line, name;
    real    value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    clear();
    while ($fgets(line, fd)) begin
      name = "";
      count = $sscanf(line, "%s", name);
      if (count < 1 || name.len() == 0 || name[0] == "#") continue;
      if (name == "replica") begin
        if ($sscanf(line, "%s %d %f", name, i, value) != 3 || i < 0 || i >= Codes)
          $fatal(1, "model: garbled line %s", line);
        replica[i] = value;
      end else if (name == "step") begin
        if ($sscanf(line, "%s %d %d %d %f", name, s, i, j, value) != 5
            || s < 1 || s > 2 || i < 0 || i >= Grid || j < 0 || j >= Grid)
          $fatal(1, "model: garbled line %s", line);
        step[s][i][j] = value;
      end else begin
        if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "model: garbled line %s", line);
        set_value(name, value);
      end
    end
    $fclose(fd);
    if (missing()) $fatal(1, "model: %s lacks a parameter", path);
    for (int s = 1; s <= 2; s++)
      if (gain[s] <= 0.0 || table_span[s] <= 0.0 || table_step[s] <= 0.0)
        $fatal(1, "model: stage %0d needs a positive gain and table spans", s);
    if (half_scale <= 0.0 || cycles < 1.0 || record_cycles < 1.0) $fatal(1, "model: a scale or a count is not positive");
  endtask

  // Step table of stage s at x[n-1] and the linear step x[n] - x[n-1], bilinear and held at its edges
  function automatic real step_error(int s, real previous, real linear);
    real row, column, t_row, t_column;
    int  i, j;
    row    = (previous + table_span[s]) / (2.0 * table_span[s]) * (Grid - 1);
    column = (linear - previous + table_step[s]) / (2.0 * table_step[s]) * (Grid - 1);
    row    = row < 0.0 ? 0.0 : (row > Grid - 1 ? Grid - 1 : row);
    column = column < 0.0 ? 0.0 : (column > Grid - 1 ? Grid - 1 : column);
    i = $rtoi(row);
    j = $rtoi(column);
    if (i > Grid - 2) i = Grid - 2;
    if (j > Grid - 2) j = Grid - 2;
    t_row    = row - i;
    t_column = column - j;
    return (1.0 - t_row) * (1.0 - t_column) * step[s][i][j] + t_row * (1.0 - t_column) * step[s][i+1][j]
         + (1.0 - t_row) * t_column * step[s][i][j+1] + t_row * t_column * step[s][i+1][j+1];
  endfunction

  // Local supply at the end of a phase in which the output moved by output_step
  function automatic real supply_after(int s, real level, real output_step, bit integrating);
    return level - supply_recovery[s] * level
         + (integrating ? supply_integrate[s] : supply_autozero[s])
         + supply_rise[s] * (output_step > 0.0 ? output_step : 0.0)
         + supply_fall[s] * (output_step < 0.0 ? output_step : 0.0);
  endfunction

  // Output of stage s at the end of its integrate phase, with the static error that the next cycle does not carry
  function automatic real presented(int s, real state);
    return state + output_square[s] * state * state + output_odd[s] * state * (state < 0.0 ? -state : state);
  endfunction

  function automatic real gaussian;
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // One integrate phase of stage s:
  //   x[n] = (1 - k/A - p) x[n-1] + a_in drive - a_fb v[n] + a_prev v[n-1] + c
  //          + T(x[n-1], linear) + k dtrip/dVDDL dVDDL + a_in noise
  // where x is the carried state and the output step is presented(x).
  task automatic integrate(input int s, input real drive);
    real linear, state, level, sampled;
    linear = (1.0 - charge_factor[s] / gain[s] - leak_other[s]) * x[s] + a_in[s] * drive - a_fb[s] * v
           + a_prev[s] * v_previous + offset[s];
    sampled = noise_input[s] * gaussian() + noise_input[s] * gaussian() + noise_x[s] * gaussian() + noise_g[s] * gaussian();
    state = linear + step_error(s, x[s], linear) + a_in[s] * sampled;

    // solve the supply's dip against the step it feeds, twice
    level = supply_after(s, supply[s], presented(s, state), 1'b1);
    level = supply_after(s, supply[s], presented(s, state + charge_factor[s] * trip_supply[s] * (level - supply[s])), 1'b1);
    x[s] = state + charge_factor[s] * trip_supply[s] * (level - supply[s]);
    supply[s] = level;
    if (x[s] > Limit || x[s] < -Limit) $fatal(1, "model: stage %0d diverged", s);
  endtask

  // One auto-zero phase of stage s, which returns its output to the trip point
  task automatic autozero(input int s);
    supply[s] = supply_after(s, supply[s], -presented(s, x[s]), 1'b0);
  endtask

  // Run the search and then the loop
  initial begin
    string  parameter_path, bits_path;
    integer bits_fd, waited;
    if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "model: no +parameters=FILE");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "model: no +bits=FILE");
    read_parameters(parameter_path);
    seed = $rtoi(seed_value);
    bits_fd = $fopen(bits_path, "w");
    if (bits_fd == 0) $fatal(1, "model: cannot write %s", bits_path);

    // release START and wait for DONE
    repeat (StartCycles) @(posedge clk);
    start = 1'b1;
    waited = 0;
    while (!done) begin
      @(posedge clk);
      waited++;
      if (waited > DoneLimit) $fatal(1, "model: no DONE within %0d cycles", DoneLimit);
    end
    $display("model: code %0d, DONE after %0d cycles from START", code, waited);

    // integrators released from reset
    x[1] = 0.0;
    x[2] = 0.0;
    supply[1] = supply_start[1];
    supply[2] = supply_start[2];
    v = half_scale;
    for (int n = 0; n < $rtoi(cycles); n++) begin
      @(posedge clk);
      u = input_dc + input_amplitude * $sin(2.0 * Pi * input_periods * n / record_cycles);

      // decide on stage 2's state at the end of P1
      v_previous = v;
      v = presented(2, x[2]) >= quantizer_threshold ? half_scale : -half_scale;

      // P2: stage 1 integrates while stage 2 auto-zeroes
      integrate(1, u);
      autozero(2);

      // P1: stage 2 integrates stage 1's state while stage 1 auto-zeroes
      integrate(2, presented(1, x[1]));
      autozero(1);

      $fdisplay(bits_fd, "%0d", v > 0.0);
    end
    $fclose(bits_fd);
    $finish;
  end

endmodule
