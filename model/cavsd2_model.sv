// Real-number model of the cavsd2 second-order modulator, with block figures read from a +params file.
`timescale 1ns/1ps
module cavsd2_model (
    input  logic       clk,    // p1 while high, p2 while low
    input  real        vin,    // differential input, V
    input  logic       cal,
    input  logic [5:0] trim,
    output logic       dout
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979;
  localparam int POINTS = 64;    // largest gain table
  localparam int POLES = 5;      // flicker sections, one a decade

  // PARAMETERS
  // Defaults are set in set_defaults, not in the declarations, since Verilator
  // may run declaration initializers after the initial block that reads the file.
  real vref;
  real offset[64];
  bit  offset_given[64];             // a table that is given must hold the code in use
  int  offset_count;
  real int1_init;
  real int2_init;
  int  seed;
  real period;
  real settle_time;                 // p2 time that each OTA has to settle, s
  real temperature_k;               // kT/C noise scales with this; 0 K is noiseless
  real cs1;
  real ci1;
  real cs2;
  real ci2;
  real ota1_tau;                    // linear settling time constant, s
  real ota1_slew;                   // differential slew rate, V/s, 0 for none
  real ota2_tau;
  real ota2_slew;
  real ota1_white;                  // input-referred white density, V/rtHz
  real ota1_nbw;                    // noise bandwidth of the p2 loop, Hz
  real ota1_flicker;                // K of the input-referred flicker density K/f, V^2
  real comp_offset;                 // at int2, V

  real gain1_level[POINTS];
  real gain1_value[POINTS];
  int  gain1_count;
  real gain2_level[POINTS];
  real gain2_value[POINTS];
  int  gain2_count;

  // STATE
  real int1;
  real int2;
  real flicker_state[POLES];
  real flicker_pole[POLES];
  real flicker_drive[POLES];
  logic bit_held;
  int  random_state;
  real spare;                       // second draw of the last Box-Muller pair
  bit  spare_ready;
  real ktc1_sigma;
  real ktc2_sigma;
  real thermal_sigma;

  // DEFAULTS
  // Every default is the ideal loop. The gain tables are empty, which stands for
  // a gain of 1e9 at every level.
  task automatic set_defaults();
    vref = 0.6;
    int1_init = 0.0;
    int2_init = 0.0;
    seed = 1;
    period = 244.140625e-9;
    settle_time = 122.0703125e-9;
    temperature_k = 0.0;
    cs1 = 1.6e-12;
    ci1 = 3.2e-12;
    cs2 = 0.5e-12;
    ci2 = 1.0e-12;
    ota1_tau = 0.0;
    ota1_slew = 0.0;
    ota2_tau = 0.0;
    ota2_slew = 0.0;
    ota1_white = 0.0;
    ota1_nbw = 0.0;
    ota1_flicker = 0.0;
    comp_offset = 0.0;
    gain1_count = 0;
    gain2_count = 0;
    for (int i = 0; i < 64; i++) begin
      offset[i] = 0.0;
      offset_given[i] = 1'b0;
    end
    offset_count = 0;
    spare_ready = 1'b0;
  endtask

  // PARAMETER FILE
  function automatic bit is_space(input byte character);
    // Character codes, not escaped literals, because with the literals Icarus
    // counted the newline at the end of a line as a field.
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  task automatic read_params();
    string path, line, key;
    int handle, fields, tokens, code, number;
    real first, second;

    set_defaults();
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "cavsd2_model: no +params=PATH given");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "cavsd2_model: cannot open %s", path);

    number = 0;
    while ($fgets(line, handle) > 0) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end

      // The $sscanf of Verilator returns -1, not the count, when the line runs out
      // before the format does, so the fields are counted here first.
      tokens = 0;
      for (int i = 0; i < line.len(); i++)
        if (!is_space(line[i]) && (i == 0 || is_space(line[i - 1]))) tokens++;
      if (tokens == 0) continue;
      if (tokens > 3)
        $fatal(1, "cavsd2_model: %s line %0d: more than three fields", path, number);
      case (tokens)
        1: fields = $sscanf(line, "%s", key);
        2: fields = $sscanf(line, "%s %f", key, first);
        default: fields = $sscanf(line, "%s %f %f", key, first, second);
      endcase
      if (fields != tokens)
        $fatal(1, "cavsd2_model: %s line %0d: cannot read '%s'", path, number, line);

      if (key == "offset" || key == "ota1_gain" || key == "ota2_gain") begin
        if (fields != 3)
          $fatal(1, "cavsd2_model: %s line %0d: %s needs two values", path, number, key);
        if (key == "offset") begin
          code = $rtoi(first);
          if (code < 0 || code > 63 || first != code)
            $fatal(1, "cavsd2_model: %s line %0d: no trim code %f", path, number, first);
          offset[code] = second;
          offset_given[code] = 1'b1;
          offset_count++;
        end else if (key == "ota1_gain") begin
          if (gain1_count == POINTS)
            $fatal(1, "cavsd2_model: %s line %0d: over %0d gain points", path, number, POINTS);
          gain1_level[gain1_count] = first;
          gain1_value[gain1_count] = second;
          gain1_count++;
        end else begin
          if (gain2_count == POINTS)
            $fatal(1, "cavsd2_model: %s line %0d: over %0d gain points", path, number, POINTS);
          gain2_level[gain2_count] = first;
          gain2_value[gain2_count] = second;
          gain2_count++;
        end
        continue;
      end

      if (fields != 2)
        $fatal(1, "cavsd2_model: %s line %0d: %s needs one value", path, number, key);
      if (key == "vref") vref = first;
      else if (key == "int1_init") int1_init = first;
      else if (key == "int2_init") int2_init = first;
      else if (key == "seed") seed = $rtoi(first);
      else if (key == "period") period = first;
      else if (key == "settle_time") settle_time = first;
      else if (key == "temperature_k") temperature_k = first;
      else if (key == "cs1") cs1 = first;
      else if (key == "ci1") ci1 = first;
      else if (key == "cs2") cs2 = first;
      else if (key == "ci2") ci2 = first;
      else if (key == "ota1_tau") ota1_tau = first;
      else if (key == "ota1_slew") ota1_slew = first;
      else if (key == "ota2_tau") ota2_tau = first;
      else if (key == "ota2_slew") ota2_slew = first;
      else if (key == "ota1_white") ota1_white = first;
      else if (key == "ota1_nbw") ota1_nbw = first;
      else if (key == "ota1_flicker") ota1_flicker = first;
      else if (key == "comp_offset") comp_offset = first;
      else $fatal(1, "cavsd2_model: %s line %0d: unknown key %s", path, number, key);
    end
    $fclose(handle);

    check_table(1);
    check_table(2);
    if (vref <= 0.0 || period <= 0.0 || settle_time <= 0.0 || cs1 <= 0.0 || ci1 <= 0.0
        || cs2 <= 0.0 || ci2 <= 0.0 || temperature_k < 0.0 || ota1_tau < 0.0 || ota2_tau < 0.0
        || ota1_slew < 0.0 || ota2_slew < 0.0 || ota1_white < 0.0 || ota1_nbw < 0.0
        || ota1_flicker < 0.0)
      $fatal(1, "cavsd2_model: %s: a parameter is out of its range", path);
  endtask

  task automatic check_table(input int ota);
    int count;
    count = ota == 1 ? gain1_count : gain2_count;
    for (int i = 0; i < count; i++) begin
      if (point_value(ota, i) <= 0.0)
        $fatal(1, "cavsd2_model: ota%0d_gain at %f V is not positive", ota, point_level(ota, i));
      if (i > 0 && point_level(ota, i) <= point_level(ota, i - 1))
        $fatal(1, "cavsd2_model: ota%0d_gain levels do not rise", ota);
    end
  endtask

  // GAIN AT AN OUTPUT LEVEL
  // Linear between table points, held at the end points beyond them.
  function automatic real point_level(input int ota, input int i);
    return ota == 1 ? gain1_level[i] : gain2_level[i];
  endfunction

  function automatic real point_value(input int ota, input int i);
    return ota == 1 ? gain1_value[i] : gain2_value[i];
  endfunction

  function automatic real gain_at(input int ota, input real out);
    int count;
    real low, high;
    count = ota == 1 ? gain1_count : gain2_count;
    if (count == 0) return 1e9;
    if (out <= point_level(ota, 0)) return point_value(ota, 0);
    for (int i = 1; i < count; i++)
      if (out <= point_level(ota, i)) begin
        low = point_level(ota, i - 1);
        high = point_level(ota, i);
        return point_value(ota, i - 1)
               + (point_value(ota, i) - point_value(ota, i - 1)) * (out - low) / (high - low);
      end
    return point_value(ota, count - 1);
  endfunction

  // NOISE
  function automatic real uniform();
    int draw;
    draw = $random(random_state);
    return ((draw & 32'h7fffffff) + 1.0) / 2147483649.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1'b1;
    return radius * $cos(angle);
  endfunction

  // Flicker noise as a sum of first-order sections with poles a decade apart
  // from 10 Hz to 100 kHz. Each section carries 2.30*K of variance, which puts the
  // sum within 1 dB of K/f between the first and last pole.
  task automatic setup_flicker();
    real pole_hz, variance;
    variance = ota1_flicker * PI / (2.0 * 0.682);
    for (int i = 0; i < POLES; i++) begin
      pole_hz = 10.0 ** (i + 1);
      flicker_pole[i] = $exp(-2.0 * PI * pole_hz * period);
      flicker_drive[i] = $sqrt(variance * (1.0 - flicker_pole[i] ** 2));
      flicker_state[i] = $sqrt(variance) * gaussian();
    end
  endtask

  function automatic real flicker_sample();
    real total = 0.0;
    if (ota1_flicker == 0.0) return 0.0;
    for (int i = 0; i < POLES; i++) begin
      flicker_state[i] = flicker_pole[i] * flicker_state[i] + flicker_drive[i] * gaussian();
      total += flicker_state[i];
    end
    return total;
  endfunction

  // CHARGE TRANSFER
  // The OTA's input holds -out/A at the end of each phase, so the charge into Ci
  // gives out*(1 + (1+g)/A(out)) = previous*(1 + 1/A(previous)) + g*step, solved
  // by a few fixed-point passes.
  function automatic real transfer(input int ota, input real previous, input real step, input real g);
    real right, out;
    right = previous * (1.0 + 1.0 / gain_at(ota, previous)) + g * step;
    out = right;
    repeat (4) out = right / (1.0 + (1.0 + g) / gain_at(ota, out));
    return out;
  endfunction

  // Slewing, then linear settling over the p2 time, towards the transfer's target.
  function automatic real settle(input real previous, input real target, input real tau,
                                 input real slew);
    real change, direction, slewing;
    change = target - previous;
    if (tau <= 0.0) return target;
    direction = change < 0.0 ? -1.0 : 1.0;
    if (slew > 0.0 && direction * change > slew * tau) begin
      slewing = direction * change / slew - tau;
      if (slewing >= settle_time) return previous + direction * slew * settle_time;
      return target - direction * slew * tau * $exp(-(settle_time - slewing) / tau);
    end
    return target - change * $exp(-settle_time / tau);
  endfunction

  // START
  initial begin
    read_params();
    random_state = seed;
    setup_flicker();
    ktc1_sigma = $sqrt(4.0 * BOLTZMANN * temperature_k / cs1);
    ktc2_sigma = $sqrt(4.0 * BOLTZMANN * temperature_k / cs2);
    thermal_sigma = ota1_white * $sqrt(ota1_nbw);
    int1 = int1_init;
    int2 = int2_init;
    bit_held = 1'b0;
    dout = 1'b0;
  end

  // COMPARATOR AT THE START OF P1
  always @(posedge clk) begin
    if ($isunknown(trim) || $isunknown(cal)) bit_held = 1'bx;
    else bit_held = (int2 + comp_offset) > 0.0;
    dout <= #1 bit_held;
  end

  // SAMPLES AT THE END OF P1, INTEGRATION IN P2
  always @(negedge clk) begin
    real dac, sample1, sample2, ktc1, ktc2, thermal;
    if (!$isunknown(bit_held)) begin
      if (offset_count > 0 && !offset_given[trim])
        $fatal(1, "cavsd2_model: the offset table has no trim code %0d", trim);
      dac = bit_held ? vref : -vref;
      ktc1 = ktc1_sigma > 0.0 ? ktc1_sigma * gaussian() : 0.0;
      ktc2 = ktc2_sigma > 0.0 ? ktc2_sigma * gaussian() : 0.0;
      thermal = thermal_sigma > 0.0 ? thermal_sigma * gaussian() : 0.0;
      sample1 = (cal ? 0.0 : vin) + offset[trim] + ktc1 + thermal + flicker_sample();
      sample2 = int1 + ktc2;
      int1 = settle(int1, transfer(1, int1, sample1 - dac, cs1 / ci1),
                    ota1_tau, ota1_slew);
      int2 = settle(int2, transfer(2, int2, sample2 - dac, cs2 / ci2),
                    ota2_tau, ota2_slew);
    end
  end

endmodule
