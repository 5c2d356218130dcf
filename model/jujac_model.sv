// ==============================================================================
// jujac_model.sv    Real-number model of the JUJAC modulator
// ==============================================================================

`timescale 1ns / 1fs

module jujac_model;

  localparam int               CELLS          = 7;
  localparam int               BITS           = 5;
  localparam int               CODES          = 32;
  localparam int               MID_CODE       = 16;
  localparam int               POINTS_MAX     = 64;
  localparam int               RESET_CYCLES   = 4;
  localparam int               SEARCH_LIMIT   = 1000;  // cycles, far beyond a search
  localparam int               DECISIONS      = CELLS * BITS;
  localparam logic [CELLS-1:0] BALANCED       = 7'b0001111;  // latch reset pattern
  localparam real              PI             = 3.14159265358979323846;
  // Range of the integrator rows in signoff (min 0, max 1600 Hz)
  localparam real              LEAK_POLE_MIN_HZ = 0.0;
  localparam real              LEAK_POLE_MAX_HZ = 1600.0;

  // Flicker poles, two a decade, from 0.1 Hz to 1 MHz
  localparam int               FLICKER_POLES  = 15;
  localparam real              FLICKER_LOWEST = 0.1;
  localparam real              FLICKER_RATIO  = 3.16227766016837933;

  // Advance a pole below 1/100 of the clock once a period, the others every sub-step
  localparam real              SLOW_FRACTION  = 0.01;

  localparam int               LOOP_STREAM    = 0;
  localparam int               COPIER_STREAM  = 1;

  localparam int               SOURCE_NONE    = 0;
  localparam int               SOURCE_SINE    = 1;
  localparam int               SOURCE_TABLE   = 2;

  // ----------------------------------------------------------------------------
  // Parameters, SI units
  // ----------------------------------------------------------------------------

  real clock_hz;
  real integ1_capacitance;
  real integ1_conductance;
  real integ1_limit;
  real integ2_capacitance;
  real integ2_conductance;
  real integ2_limit;
  real coupling_v [0:POINTS_MAX-1];
  real coupling_a [0:POINTS_MAX-1];
  int  coupling_points;
  real state_ratio;
  real threshold [0:CELLS-1];
  real delay;
  real noise_white;
  real noise_flicker;
  real reference_current;
  real copier_offset;
  real copier_noise;
  real cell_table [0:CELLS*CODES-1];

  string required [$];
  string seen     [$];
  string words    [$];
  real   values   [0:CODES-1];

  task automatic require_keys();
    required.delete();
    required.push_back("clock_hz");
    required.push_back("integ1_capacitance_f");
    required.push_back("integ1_conductance_s");
    required.push_back("integ1_limit_v");
    required.push_back("integ2_capacitance_f");
    required.push_back("integ2_conductance_s");
    required.push_back("integ2_limit_v");
    required.push_back("coupling_v");
    required.push_back("coupling_a");
    required.push_back("state_ratio");
    required.push_back("threshold_v");
    required.push_back("delay_s");
    required.push_back("noise_white_a2hz");
    required.push_back("noise_flicker_a2");
    required.push_back("reference_a");
    required.push_back("copier_offset_a");
    required.push_back("copier_noise_a");
    for (int k = 0; k < CELLS; k++) required.push_back($sformatf("cell_%0d_a", k));
  endtask

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == 8'd13;
  endfunction

  // Words of a line, up to a comment
  function automatic void split(string line);
    int start;
    words.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line[i]) || line[i] == "#") begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
        if (i < line.len() && line[i] == "#") break;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  function automatic bit is_number(string word);
    bit digit;
    byte character;
    digit = 1'b0;
    for (int i = 0; i < word.len(); i++) begin
      character = word[i];
      if (character >= "0" && character <= "9") digit = 1'b1;
      else if (!(character == "." || character == "e" || character == "E"
                 || character == "+" || character == "-")) return 1'b0;
    end
    return digit;
  endfunction

  // Values a key takes, 0 for a coupling table of 2 to POINTS_MAX
  function automatic int value_count(string key);
    if (key == "threshold_v")                return CELLS;
    if (key == "coupling_v" || key == "coupling_a") return 0;
    if (key.len() > 5 && key.substr(0, 4) == "cell_") return CODES;
    return 1;
  endfunction

  // An if chain, since Icarus misreads a case on strings
  task automatic store(string key, int count);
    if      (key == "clock_hz")             clock_hz           = values[0];
    else if (key == "integ1_capacitance_f") integ1_capacitance = values[0];
    else if (key == "integ1_conductance_s") integ1_conductance = values[0];
    else if (key == "integ1_limit_v")       integ1_limit       = values[0];
    else if (key == "integ2_capacitance_f") integ2_capacitance = values[0];
    else if (key == "integ2_conductance_s") integ2_conductance = values[0];
    else if (key == "integ2_limit_v")       integ2_limit       = values[0];
    else if (key == "state_ratio")          state_ratio        = values[0];
    else if (key == "delay_s")              delay              = values[0];
    else if (key == "noise_white_a2hz")     noise_white        = values[0];
    else if (key == "noise_flicker_a2")     noise_flicker      = values[0];
    else if (key == "reference_a")          reference_current  = values[0];
    else if (key == "copier_offset_a")      copier_offset      = values[0];
    else if (key == "copier_noise_a")       copier_noise       = values[0];
    else if (key == "threshold_v")
      for (int k = 0; k < CELLS; k++) threshold[k] = values[k];
    else if (key == "coupling_v") begin
      for (int i = 0; i < count; i++) coupling_v[i] = values[i];
      coupling_points = count;
    end else if (key == "coupling_a")
      for (int i = 0; i < count; i++) coupling_a[i] = values[i];
    else
      for (int k = 0; k < CELLS; k++)
        if (key == $sformatf("cell_%0d_a", k))
          for (int code = 0; code < CODES; code++) cell_table[k*CODES + code] = values[code];
  endtask

  task automatic load_parameters(string path);
    int    file, number, count, coupling_count, expected;
    string line, key;
    bit    known;

    require_keys();
    seen.delete();
    coupling_count = -1;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "parameters: cannot open %s", path);

    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      split(line);
      if (words.size() == 0) continue;
      key   = words[0];
      count = words.size() - 1;

      known = 1'b0;
      foreach (required[i]) if (required[i] == key) known = 1'b1;
      if (!known) $fatal(1, "parameters: %s line %0d: unknown key %s", path, number, key);
      foreach (seen[i])
        if (seen[i] == key) $fatal(1, "parameters: %s line %0d: %s given twice", path, number, key);
      seen.push_back(key);

      expected = value_count(key);
      if (expected == 0 && (count < 2 || count > POINTS_MAX))
        $fatal(1, "parameters: %s line %0d: %s has %0d values, expected 2 to %0d", path, number,
               key, count, POINTS_MAX);
      if (expected > 0 && count != expected)
        $fatal(1, "parameters: %s line %0d: %s has %0d values, expected %0d", path, number, key,
               count, expected);
      if (expected == 0) begin
        if (coupling_count >= 0 && count != coupling_count)
          $fatal(1, "parameters: %s line %0d: coupling_v and coupling_a differ in length", path,
                 number);
        coupling_count = count;
      end

      for (int i = 0; i < count; i++) begin
        if (!is_number(words[i+1]))
          $fatal(1, "parameters: %s line %0d: %s value '%s' is not a number", path, number, key,
                 words[i+1]);
        values[i] = words[i+1].atoreal();
      end
      store(key, count);
    end
    $fclose(file);

    foreach (required[i]) begin
      known = 1'b0;
      foreach (seen[j]) if (seen[j] == required[i]) known = 1'b1;
      if (!known) $fatal(1, "parameters: %s: key %s is missing", path, required[i]);
    end
    check_parameters(path);
  endtask

  function automatic real leak_pole_hz(real conductance, real capacitance);
    return conductance / (2.0 * PI * capacitance);
  endfunction

  task automatic check_parameters(string path);
    if (clock_hz <= 0.0 || integ1_capacitance <= 0.0 || integ2_capacitance <= 0.0)
      $fatal(1, "parameters: %s: clock and capacitances must be positive", path);
    // Each leak pole must lie in the range of the integrator rows (integrator_
    // stability and integrator_mismatch): in the left half-plane, at most
    // 1600 Hz. A pole of the right half-plane, which a mismatch sample gave when
    // the cross-coupled cancellation overshot, describes a circuit that misses
    // those rows, so it is refused rather than modelled.
    if (leak_pole_hz(integ1_conductance, integ1_capacitance) < LEAK_POLE_MIN_HZ
        || leak_pole_hz(integ1_conductance, integ1_capacitance) > LEAK_POLE_MAX_HZ)
      $fatal(1, "parameters: %s: integ1's leak pole of %.1f Hz lies outside %.0f to %.0f Hz", path,
             leak_pole_hz(integ1_conductance, integ1_capacitance), LEAK_POLE_MIN_HZ, LEAK_POLE_MAX_HZ);
    if (leak_pole_hz(integ2_conductance, integ2_capacitance) < LEAK_POLE_MIN_HZ
        || leak_pole_hz(integ2_conductance, integ2_capacitance) > LEAK_POLE_MAX_HZ)
      $fatal(1, "parameters: %s: integ2's leak pole of %.1f Hz lies outside %.0f to %.0f Hz", path,
             leak_pole_hz(integ2_conductance, integ2_capacitance), LEAK_POLE_MIN_HZ, LEAK_POLE_MAX_HZ);
    if (integ1_limit <= 0.0 || integ2_limit <= 0.0)
      $fatal(1, "parameters: %s: a state limit is not positive", path);
    if (delay < 0.0 || delay >= 0.5 / clock_hz)
      $fatal(1, "parameters: %s: delay_s must lie in [0, half a period)", path);
    if (noise_white < 0.0 || noise_flicker < 0.0 || copier_noise < 0.0)
      $fatal(1, "parameters: %s: a noise figure is negative", path);
    for (int i = 1; i < coupling_points; i++)
      if (coupling_v[i] <= coupling_v[i-1])
        $fatal(1, "parameters: %s: coupling_v must ascend", path);
    for (int k = 1; k < CELLS; k++)
      if (threshold[k] <= threshold[k-1])
        $fatal(1, "parameters: %s: threshold_v must ascend", path);
  endtask

  // ----------------------------------------------------------------------------
  // Random numbers
  // ----------------------------------------------------------------------------

  // SplitMix64 streams, so both simulators give the same numbers for a seed
  longint unsigned random_state   [0:1];
  real             gaussian_spare [0:1];
  bit              gaussian_ready [0:1];

  task automatic seed_random(int seed);
    random_state[LOOP_STREAM]   = {32'd0, seed} * 64'h9E3779B97F4A7C15;
    random_state[COPIER_STREAM] = random_state[LOOP_STREAM] ^ 64'hD1B54A32D192ED03;
    gaussian_ready[LOOP_STREAM]   = 1'b0;
    gaussian_ready[COPIER_STREAM] = 1'b0;
  endtask

  function automatic longint unsigned next_random(int stream);
    longint unsigned z;
    random_state[stream] += 64'h9E3779B97F4A7C15;
    z = random_state[stream];
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  // Uniform in (0, 1]
  function automatic real uniform(int stream);
    return (real'(next_random(stream) >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Box-Muller, keeping the second sample of each pair
  function automatic real gaussian(int stream);
    real radius, angle;
    if (gaussian_ready[stream]) begin
      gaussian_ready[stream] = 1'b0;
      return gaussian_spare[stream];
    end
    radius = $sqrt(-2.0 * $ln(uniform(stream)));
    angle  = 2.0 * PI * uniform(stream);
    gaussian_spare[stream] = radius * $sin(angle);
    gaussian_ready[stream] = 1'b1;
    return radius * $cos(angle);
  endfunction

  // ----------------------------------------------------------------------------
  // Trim search and current copier
  // ----------------------------------------------------------------------------

  logic                  clock = 1'b0;
  logic                  reset_n = 1'b0;
  logic                  compare = 1'b0;
  logic [CELLS*BITS-1:0] trim;
  logic [CELLS:0]        select;
  logic                  store_phase, sense, enable, calibrate, done;

  int  trim_code    [0:CELLS-1];
  real unit_current [0:CELLS-1];
  int  done_cycle   = -1;
  int  decisions    = 0;

  trim_sar search (
    .clk   (clock),
    .rst_n (reset_n),
    .cmp   (compare),
    .trim  (trim),
    .sel   (select),
    .store (store_phase),
    .sense (sense),
    .en    (enable),
    .cal   (calibrate),
    .done  (done)
  );

  // The copier's latch decides when sense ends, with fresh noise each time
  always @(negedge sense) if (reset_n === 1'b1) begin
    real noise_sample;
    noise_sample = copier_noise * gaussian(COPIER_STREAM);
    decisions++;
    compare = 1'b0;
    for (int k = 0; k < CELLS; k++)
      if (select[k])
        compare = cell_table[k*CODES + int'(trim[k*BITS +: BITS])] + noise_sample
                  > reference_current + copier_offset;
  end

  task automatic trim_by_search();
    real half_period;
    int  cycle;

    half_period = 0.5e9 / clock_hz;
    decisions   = 0;
    done_cycle  = -1;

    // Reset, released at a falling edge
    reset_n = 1'b0;
    repeat (RESET_CYCLES) begin
      clock = 1'b1;
      #(half_period);
      clock = 1'b0;
      #(half_period);
    end
    clock   = 1'b1;
    #(half_period);
    clock   = 1'b0;
    reset_n = 1'b1;
    #(half_period);

    // The loop stays held until cal falls, which it does at a falling edge
    cycle = 0;
    while (calibrate !== 1'b0) begin
      if (cycle == SEARCH_LIMIT) $fatal(1, "search: not done after %0d cycles", SEARCH_LIMIT);
      clock = 1'b1;
      cycle++;
      #(half_period);
      if (done === 1'b1 && done_cycle < 0) done_cycle = cycle;
      clock = 1'b0;
      #(half_period);
    end

    if (decisions != DECISIONS)
      $fatal(1, "search: %0d decisions, expected %0d", decisions, DECISIONS);
    for (int k = 0; k < CELLS; k++) begin
      trim_code[k]    = int'(trim[k*BITS +: BITS]);
      unit_current[k] = cell_table[k*CODES + trim_code[k]];
    end
  endtask

  task automatic trim_mid_scale();
    for (int k = 0; k < CELLS; k++) begin
      trim_code[k]    = MID_CODE;
      unit_current[k] = cell_table[k*CODES + MID_CODE];
    end
  endtask

  // Worst aligned pattern: the running sum of residuals peaks at mid-code
  int residual_sign [0:CELLS-1] = '{1, 1, 1, 0, -1, -1, -1};

  task automatic trim_residual(real residual);
    real mean;
    mean = 0.0;
    for (int k = 0; k < CELLS; k++) mean += cell_table[k*CODES + MID_CODE] / CELLS;
    for (int k = 0; k < CELLS; k++) begin
      trim_code[k]    = MID_CODE;
      unit_current[k] = mean * (1.0 + residual_sign[k] * residual);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Input source
  // ----------------------------------------------------------------------------

  int  source_kind = SOURCE_NONE;
  real source_amplitude, source_frequency;
  real source_time    [$];
  real source_current [$];
  int  source_cursor;

  task automatic set_sine(real amplitude, real frequency);
    source_kind      = SOURCE_SINE;
    source_amplitude = amplitude;
    source_frequency = frequency;
  endtask

  task automatic load_waveform(string path);
    int    file, number;
    string line;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "waveform: cannot open %s", path);
    source_time.delete();
    source_current.delete();
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      split(line);
      if (words.size() == 0) continue;
      if (words.size() != 2 || !is_number(words[0]) || !is_number(words[1]))
        $fatal(1, "waveform: %s line %0d: expected 'time_s current_a'", path, number);
      source_time.push_back(words[0].atoreal());
      source_current.push_back(words[1].atoreal());
      if (source_time.size() > 1 && source_time[source_time.size()-1] < source_time[source_time.size()-2])
        $fatal(1, "waveform: %s line %0d: time goes back", path, number);
    end
    $fclose(file);
    if (source_time.size() == 0) $fatal(1, "waveform: %s holds no point", path);
    source_kind   = SOURCE_TABLE;
    source_cursor = 0;
  endtask

  // Piecewise linear, held before the first and after the last point
  function automatic real input_current(real time_s);
    int last;
    if (source_kind == SOURCE_SINE) return source_amplitude * $sin(2.0 * PI * source_frequency * time_s);
    if (source_kind == SOURCE_NONE) return 0.0;

    last = source_time.size() - 1;
    while (source_cursor < last && source_time[source_cursor+1] <= time_s) source_cursor++;
    if (time_s <= source_time[0])  return source_current[0];
    if (source_cursor == last)     return source_current[last];
    return source_current[source_cursor] + (source_current[source_cursor+1] - source_current[source_cursor])
           * (time_s - source_time[source_cursor])
           / (source_time[source_cursor+1] - source_time[source_cursor]);
  endfunction

  // ----------------------------------------------------------------------------
  // Input noise
  // ----------------------------------------------------------------------------

  // An estimate from .noise, S(f) = white + flicker / f (A^2/Hz, one-sided). Each
  // Ornstein-Uhlenbeck process has variance flicker ln(ratio), which sums to
  // flicker / f between the poles.
  real flicker_decay [0:FLICKER_POLES-1];
  real flicker_drive [0:FLICKER_POLES-1];
  real flicker_state [0:FLICKER_POLES-1];
  int  flicker_fast_first;
  real flicker_slow_sum;
  real white_sigma;

  task automatic start_noise(real substep);
    real pole, step, sigma;
    sigma              = $sqrt(noise_flicker * $ln(FLICKER_RATIO));
    flicker_fast_first = FLICKER_POLES;
    for (int j = FLICKER_POLES - 1; j >= 0; j--) begin
      pole = FLICKER_LOWEST * FLICKER_RATIO ** j;
      if (pole < SLOW_FRACTION * clock_hz) step = 1.0 / clock_hz;
      else begin
        step               = substep;
        flicker_fast_first = j;
      end
      flicker_decay[j] = $exp(-2.0 * PI * pole * step);
      flicker_drive[j] = sigma * $sqrt(1.0 - flicker_decay[j] ** 2);
      flicker_state[j] = noise_flicker > 0.0 ? sigma * gaussian(LOOP_STREAM) : 0.0;
    end

    // A held sample of variance s^2 has a one-sided density of 2 s^2 substep
    white_sigma = $sqrt(noise_white / (2.0 * substep));
    sum_slow_noise();
  endtask

  function automatic void sum_slow_noise();
    flicker_slow_sum = 0.0;
    for (int j = 0; j < flicker_fast_first; j++) flicker_slow_sum += flicker_state[j];
  endfunction

  task automatic advance_slow_noise();
    if (noise_flicker > 0.0)
      for (int j = 0; j < flicker_fast_first; j++)
        flicker_state[j] = flicker_decay[j] * flicker_state[j] + flicker_drive[j] * gaussian(LOOP_STREAM);
    sum_slow_noise();
  endtask

  function automatic real noise_current();
    real total;
    total = flicker_slow_sum;
    if (noise_flicker > 0.0)
      for (int j = flicker_fast_first; j < FLICKER_POLES; j++) begin
        flicker_state[j] = flicker_decay[j] * flicker_state[j] + flicker_drive[j] * gaussian(LOOP_STREAM);
        total += flicker_state[j];
      end
    if (noise_white > 0.0) total += white_sigma * gaussian(LOOP_STREAM);
    return total;
  endfunction

  // ----------------------------------------------------------------------------
  // Loop
  // ----------------------------------------------------------------------------

  localparam int WHOLE  = 0;
  localparam int BEFORE = 1;  // sub-step part before the DAC switches
  localparam int AFTER  = 2;

  real integ1_decay [0:2];
  real integ1_gain  [0:2];
  real integ2_decay [0:2];
  real integ2_gain  [0:2];
  real coupling_slope [0:POINTS_MAX-1];
  real v1, v2;
  int  codes [$];

  function automatic real decay_over(real capacitance, real conductance, real step);
    return $exp(-conductance * step / capacitance);
  endfunction

  // Charge gain of C dv/dt = i - G v over a step with i held
  function automatic real gain_over(real capacitance, real conductance, real step);
    if (conductance == 0.0) return step / capacitance;
    return (1.0 - $exp(-conductance * step / capacitance)) / conductance;
  endfunction

  task automatic set_step(int part, real step);
    integ1_decay[part] = decay_over(integ1_capacitance, integ1_conductance, step);
    integ1_gain[part]  = gain_over(integ1_capacitance, integ1_conductance, step);
    integ2_decay[part] = decay_over(integ2_capacitance, integ2_conductance, step);
    integ2_gain[part]  = gain_over(integ2_capacitance, integ2_conductance, step);
  endtask

  // Piecewise linear in v1, held beyond the ends of the table
  function automatic real coupling(real v);
    int low, high, middle;
    if (v <= coupling_v[0])                 return coupling_a[0];
    if (v >= coupling_v[coupling_points-1]) return coupling_a[coupling_points-1];
    low  = 0;
    high = coupling_points - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (coupling_v[middle] <= v) low = middle;
      else                         high = middle;
    end
    return coupling_a[low] + coupling_slope[low] * (v - coupling_v[low]);
  endfunction

  function automatic real dac_current(logic [CELLS-1:0] q);
    real total;
    total = 0.0;
    for (int k = 0; k < CELLS; k++) total += q[k] ? unit_current[k] : -unit_current[k];
    return total;
  endfunction

  // Integrate each integrator exactly over the step for a held input (exponential
  // update with the leak). integ2 takes the coupling at the mean of v1's ends,
  // exact for a linear table, no integ1 leak and v1 off its limit.
  task automatic integrate(real drive, int part);
    real v1_start;
    v1_start = v1;
    v1 = integ1_decay[part] * v1 + integ1_gain[part] * drive;
    if (v1 > integ1_limit)       v1 = integ1_limit;
    else if (v1 < -integ1_limit) v1 = -integ1_limit;

    v2 = integ2_decay[part] * v2 + integ2_gain[part] * coupling(0.5 * (v1_start + v1));
    if (v2 > integ2_limit)       v2 = integ2_limit;
    else if (v2 < -integ2_limit) v2 = -integ2_limit;
  endtask

  // The DAC switches exactly at the delay: the sub-step that holds the switch is
  // integrated in two parts. Time counts from the loop's release, at a falling
  // edge, and the input and noise are held over each sub-step at its midpoint value.
  task automatic convert(int cycles, int substeps);
    real              substep, time_s, drive, dac_old, dac_new, y;
    int               switch_step, first, code;
    real              switch_fraction;
    logic [CELLS-1:0] q;
    longint           step_count;
    bit               noisy;

    substep         = 1.0 / (clock_hz * substeps);
    switch_step     = int'($floor(delay / substep));
    switch_fraction = delay / substep - switch_step;
    set_step(WHOLE, substep);
    set_step(BEFORE, switch_fraction * substep);
    set_step(AFTER, (1.0 - switch_fraction) * substep);
    for (int i = 0; i + 1 < coupling_points; i++)
      coupling_slope[i] = (coupling_a[i+1] - coupling_a[i]) / (coupling_v[i+1] - coupling_v[i]);

    noisy = noise_white > 0.0 || noise_flicker > 0.0;
    if (noisy) start_noise(substep);
    source_cursor = 0;
    codes.delete();

    // Release from the held state at a falling edge, latches at their reset pattern
    v1         = 0.0;
    v2         = 0.0;
    q          = BALANCED;
    dac_old    = dac_current(q);
    step_count = 0;
    first      = substeps / 2;

    for (int cycle = 0; cycle < cycles; cycle++) begin
      for (int j = first; j < substeps; j++) begin
        time_s = (step_count + 0.5) * substep;
        drive  = input_current(time_s);
        if (noisy) drive += noise_current();

        if (j < switch_step || cycle == 0)
          integrate(drive - dac_old, WHOLE);
        else if (j == switch_step && switch_fraction > 0.0) begin
          integrate(drive - dac_old, BEFORE);
          integrate(drive - dac_new, AFTER);
        end else
          integrate(drive - dac_new, WHOLE);
        step_count++;
      end
      if (cycle > 0) dac_old = dac_new;
      first = 0;

      // Rising edge: the flash latches y
      y    = v1 + state_ratio * v2;
      code = 0;
      for (int k = 0; k < CELLS; k++) begin
        q[k] = y > threshold[k];
        code += q[k];
      end
      codes.push_back(code);
      dac_new = dac_current(q);
      if (noisy) advance_slow_noise();
    end
  endtask

endmodule
