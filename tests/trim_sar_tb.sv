// ==============================================================================
// trim_sar_tb.sv    Self-checking bench of the trim search
// ==============================================================================

`timescale 1ns / 1ps

module trim_sar_tb;

  localparam int    CELLS          = 7;
  localparam int    BITS           = 5;
  localparam int    CODES          = 32;
  localparam int    MID_CODE       = 16;
  localparam int    CYCLE_LIMIT    = 1000;   // far beyond any search length
  localparam real   PERIOD_NS      = 1953.125;
  localparam int    TABLES         = 2;
  localparam int    FIXED_SETS     = 3;
  localparam int    SEEDS          = 8;

  // Currents in % of Iu
  localparam real   LSB            = 0.15;   // trim step of bit 0
  localparam real   CELL_SIGMA     = 0.4;
  localparam real   WEIGHT_SIGMA   = 0.01;   // of each bit weight
  localparam real   COPIER_OFFSET  = 0.05;   // largest repeatable copier error
  localparam real   NOISE_SIGMA    = 0.03;   // copier noise of one decision
  localparam real   TOLERANCE      = 1e-9;   // rounding of reals

  logic                  clk = 1'b0;
  logic                  rst_n;
  logic                  cmp = 1'b0;
  logic [CELLS*BITS-1:0] trim;
  logic [CELLS:0]        sel;
  logic                  store, sense, en, cal, done;

  int failures        = 0;
  int unknown_outputs = 0;
  int cycle           = 0;
  int decisions       = 0;
  int done_cycle      = -1;
  int start_cycle     = 0;
  bit checking        = 1'b0;
  int set             = 0;

  trim_sar dut (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .trim  (trim),
    .sel   (sel),
    .store (store),
    .sense (sense),
    .en    (en),
    .cal   (cal),
    .done  (done)
  );

  always #(PERIOD_NS / 2) clk = !clk;

  always @(posedge clk) cycle <= cycle + 1;

  // ----------------------------------------------------------------------------
  // Random numbers
  // ----------------------------------------------------------------------------

  function automatic real uniform();
    int unsigned draw;
    draw = $urandom;
    return (real'(draw) + 0.5) / 4294967296.0;
  endfunction

  // Box-Muller
  function automatic real gaussian();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle  = 2.0 * 3.14159265358979 * uniform();
    return radius * $cos(angle);
  endfunction

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // ----------------------------------------------------------------------------
  // Cell and copier model
  // ----------------------------------------------------------------------------

  // Current of each cell at each code against the reference cell
  real table_weight [TABLES][BITS];
  real weight       [CELLS][BITS];
  real offset       [CELLS];
  real current      [CELLS][CODES];
  real copier_offset;
  real noise_sigma;
  real stored;

  task automatic read_weights(string path);
    int    file, line_count;
    string line;
    real   w [BITS];

    file       = $fopen(path, "r");
    line_count = 0;
    if (file == 0) begin
      $display("error: cannot read the trim weights in %s", path);
      failures++;
      return;
    end
    while (!$feof(file) && line_count < TABLES) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() > 0 && line[0] != "#"
          && $sscanf(line, "%f %f %f %f %f", w[0], w[1], w[2], w[3], w[4]) == BITS) begin
        for (int b = 0; b < BITS; b++) table_weight[line_count][b] = w[b];
        line_count++;
      end
    end
    $fclose(file);
    if (line_count != TABLES) begin
      $display("error: %0d weight tables in %s, expected %0d", line_count, path, TABLES);
      failures++;
    end
  endtask

  task automatic build_cells(int weight_table, bit mismatch);
    for (int k = 0; k < CELLS; k++) begin
      for (int b = 0; b < BITS; b++)
        weight[k][b] = table_weight[weight_table][b] * (mismatch ? 1.0 + WEIGHT_SIGMA * gaussian() : 1.0);
      for (int c = 0; c < CODES; c++) begin
        current[k][c] = offset[k];
        for (int b = 0; b < BITS; b++)
          current[k][c] += LSB * weight[k][b] * (real'((c >> b) & 1) - real'((MID_CODE >> b) & 1));
      end
    end
  endtask

  function automatic real cell_error(int k, int code);
    return current[k][code] - stored;
  endfunction

  function automatic int best_code(int k);
    best_code = 0;
    for (int c = 1; c < CODES; c++)
      if (magnitude(cell_error(k, c)) < magnitude(cell_error(k, best_code))) best_code = c;
  endfunction

  // Search as designed, on the noiseless table
  function automatic int ideal_code(int k);
    ideal_code = 0;
    for (int b = BITS - 1; b >= 0; b--)
      if (cell_error(k, ideal_code | (1 << b)) <= 0.0) ideal_code |= 1 << b;
  endfunction

  function automatic real largest_step(int k);
    largest_step = 0.0;
    for (int c = 0; c < CODES - 1; c++)
      if (current[k][c + 1] - current[k][c] > largest_step)
        largest_step = current[k][c + 1] - current[k][c];
  endfunction

  // The reference cell sits at zero, so the copier stores its own offset
  always @(negedge store) begin
    stored = copier_offset;
    if (checking && !sel[CELLS]) begin
      $display("error: store opened without the reference on the bus at cycle %0d", cycle);
      failures++;
    end
  end

  // ----------------------------------------------------------------------------
  // Decisions
  // ----------------------------------------------------------------------------

  // Search traced from the decisions the copier gave, for each cell
  int  decided      [CELLS];
  int  trace        [CELLS];
  bit  trace_broken [CELLS];
  real flip_margin  [CELLS];
  int  flips;

  task automatic clear_trace();
    flips = 0;
    for (int k = 0; k < CELLS; k++) begin
      decided[k]      = 0;
      trace[k]        = MID_CODE;
      trace_broken[k] = 1'b0;
      flip_margin[k]  = 0.0;
    end
  endtask

  // The copier latch decides when sense ends and holds through decide
  always @(negedge sense) begin
    int  code, bit_pos;
    real margin, noise;

    decisions++;
    cmp = 1'b0;
    for (int k = 0; k < CELLS; k++)
      if (sel[k]) begin
        code   = trim[k*BITS +: BITS];
        margin = cell_error(k, code);
        noise  = noise_sigma > 0.0 ? noise_sigma * gaussian() : 0.0;
        cmp    = margin + noise > 0.0;
        if (cmp != (margin > 0.0)) begin
          flips++;
          if (magnitude(margin) > flip_margin[k]) flip_margin[k] = magnitude(margin);
        end

        if (decided[k] >= BITS || code != trace[k]) begin
          if (checking && !trace_broken[k]) begin
            $display("error: set %0d cell %0d decision %0d on code %0d, best code %0d, search traced to %0d",
                     set, k, decided[k], code, best_code(k), trace[k]);
            failures++;
          end
          trace_broken[k] = 1'b1;
        end
        if (decided[k] < BITS) begin
          bit_pos = BITS - 1 - decided[k];
          if (cmp)         trace[k] &= ~(1 << bit_pos);
          if (bit_pos > 0) trace[k] |= 1 << (bit_pos - 1);
          decided[k]++;
        end
      end
  end

  // ----------------------------------------------------------------------------
  // Protocol checks
  // ----------------------------------------------------------------------------

  // Reduce by XOR: $isunknown on a concatenation misreads in Icarus
  function automatic bit outputs_unknown();
    return (^{trim, sel, store, sense, en, cal, done}) === 1'bx;
  endfunction

  function automatic int ones(logic [CELLS:0] v);
    ones = 0;
    foreach (v[i]) ones += v[i];
  endfunction

  always @(posedge clk or negedge clk) begin
    #1;
    if (rst_n && checking) begin
      if (outputs_unknown()) unknown_outputs++;
      if (ones(sel) > 1) begin
        $display("error: %0d cells on the bus at cycle %0d", ones(sel), cycle);
        failures++;
      end
      if (store && !sel[CELLS]) begin
        $display("error: store without the reference at cycle %0d", cycle);
        failures++;
      end
      if (sense && sel[CELLS]) begin
        $display("error: sense with the reference on the bus at cycle %0d", cycle);
        failures++;
      end
      if (done && (en || sel != '0 || store || sense)) begin
        $display("error: search still driving after done at cycle %0d", cycle);
        failures++;
      end
    end
  end

  always @(sel[CELLS]) if (checking && rst_n && en && clk && !sel[CELLS]) begin
    $display("error: bus swapped on a rising edge at cycle %0d", cycle);
    failures++;
  end

  always @(negedge cal) begin
    if (checking && clk !== 1'b0) begin
      $display("error: cal fell away from a falling edge at cycle %0d", cycle);
      failures++;
    end
  end

  always @(posedge done) if (checking) done_cycle = cycle - start_cycle;

  // ----------------------------------------------------------------------------
  // Reset checks
  // ----------------------------------------------------------------------------

  task automatic check_reset_state(string where);
    if (outputs_unknown()) begin
      $display("error: unknown output in reset (%s)", where);
      unknown_outputs++;
    end
    for (int k = 0; k < CELLS; k++)
      if (trim[k*BITS +: BITS] !== 5'b10000) begin
        $display("error: cell %0d not at mid-scale in reset (%s)", k, where);
        failures++;
      end
    if (cal !== 1'b1 || en !== 1'b0 || done !== 1'b0 || sel !== '0
        || store !== 1'b0 || sense !== 1'b0) begin
      $display("error: controls not at their reset values (%s)", where);
      failures++;
    end
  endtask

  // ----------------------------------------------------------------------------
  // Acceptance of the final codes
  // ----------------------------------------------------------------------------

  // The search keeps the highest code that sinks no more than the stored
  // reference, so it truncates, and with noise a decision near the trip point
  // may flip. On the noiseless table the final error can then exceed the best
  // code's by at most the largest step between neighbour codes, plus the largest
  // noiseless margin of a flipped decision. Without noise the final code must be
  // exactly the search as designed, and in both the bus must carry at each
  // decision the code that the decisions given so far lead to.
  task automatic check_codes(int seed, int weight_table);
    int    code, best, set_failures;
    string codes, bests;
    real   error, best_error, allowance, excess, worst_excess, worst_allowance;

    set_failures    = failures;
    codes           = "";
    bests           = "";
    worst_excess    = 0.0;
    worst_allowance = 0.0;
    for (int k = 0; k < CELLS; k++) begin
      code       = trim[k*BITS +: BITS];
      best       = best_code(k);
      error      = magnitude(cell_error(k, code));
      best_error = magnitude(cell_error(k, best));
      allowance  = largest_step(k) + flip_margin[k];
      excess     = error - best_error;
      codes      = {codes, $sformatf(" %0d", code)};
      bests      = {bests, $sformatf(" %0d", best)};
      if (excess > worst_excess) worst_excess = excess;
      if (allowance > worst_allowance) worst_allowance = allowance;

      if (noise_sigma == 0.0 && code != ideal_code(k)) begin
        $display("error: set %0d cell %0d code %0d, best code %0d, noiseless search gives %0d",
                 set, k, code, best, ideal_code(k));
        failures++;
      end
      if (!trace_broken[k] && (decided[k] != BITS || code != trace[k])) begin
        $display("error: set %0d cell %0d code %0d, best code %0d, %0d decisions traced to %0d",
                 set, k, code, best, decided[k], trace[k]);
        failures++;
      end
      if (excess > allowance + TOLERANCE) begin
        $display("error: set %0d cell %0d code %0d, best code %0d, error %.3f %% exceeds %.3f %% by more than %.3f %%",
                 set, k, code, best, error, best_error, allowance);
        failures++;
      end
    end

    $display("set %0d: seed %0d, weights %0d, noise %.2f %%, done_cycle = %0d, codes%s, best%s, %0d decisions flipped by noise, excess %.3f %% of %.3f %% allowed, %0d failures",
             set, seed, weight_table, noise_sigma, done_cycle, codes, bests, flips,
             worst_excess, worst_allowance, failures - set_failures);
  endtask

  // ----------------------------------------------------------------------------
  // Search runs
  // ----------------------------------------------------------------------------

  task automatic run_search(int seed, int weight_table, real sigma);
    noise_sigma = sigma;
    clear_trace();

    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1 check_reset_state("held");
    @(negedge clk) rst_n = 1'b1;
    start_cycle = cycle;
    done_cycle  = -1;
    decisions   = 0;
    checking    = 1'b1;

    for (int n = 0; n < CYCLE_LIMIT && done !== 1'b1; n++) @(posedge clk);
    repeat (8) @(posedge clk);

    if (decisions != CELLS * BITS) begin
      $display("error: set %0d saw %0d decisions", set, decisions);
      failures++;
    end
    if (done !== 1'b1 || cal !== 1'b0) begin
      $display("error: set %0d did not finish", set);
      failures++;
    end
    check_codes(seed, weight_table);
    checking = 1'b0;
    set++;
  endtask

  int    seeds [SEEDS] = '{7, 19, 31, 42, 57, 64, 88, 101};
  int    seed;
  string weights_path;

  initial begin
    if (!$value$plusargs("weights=%s", weights_path))
      weights_path = "tests/cases/trim_weights.txt";
    read_weights(weights_path);

    // Power up unknown, then assert reset before the first clock edge
    #1 rst_n = 1'b0;
    #5 check_reset_state("before the first edge");

    // Fixed cells: spread within range, alternating, beyond both ends
    for (int n = 0; n < FIXED_SETS; n++) begin
      for (int k = 0; k < CELLS; k++)
        case (n)
          0:       offset[k] = 0.525 * (k - 3) + 0.04;
          1:       offset[k] = (k % 2 ? 1.0 : -1.0) * (0.37 * k + 0.11);
          default: offset[k] = (k < 3 ? -3.0 : 3.0) + 0.03 * k;
        endcase
      copier_offset = n == 0 ? 0.0 : n == 1 ? COPIER_OFFSET : -COPIER_OFFSET;
      build_cells(n % TABLES, 1'b0);
      run_search(0, n % TABLES, 0.0);
    end

    // Random cells, searched without and then with copier noise
    foreach (seeds[i]) begin
      seed = seeds[i];
      void'($urandom(seed));
      for (int k = 0; k < CELLS; k++) offset[k] = CELL_SIGMA * gaussian();
      copier_offset = COPIER_OFFSET * (2.0 * uniform() - 1.0);
      build_cells(i % TABLES, 1'b1);
      run_search(seeds[i], i % TABLES, 0.0);
      run_search(seeds[i], i % TABLES, NOISE_SIGMA);
    end

    // Reset in the middle of a search returns at once to mid-scale
    rst_n = 1'b1;
    repeat (123) @(posedge clk);
    #300 rst_n = 1'b0;
    #1 check_reset_state("asserted between edges");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
