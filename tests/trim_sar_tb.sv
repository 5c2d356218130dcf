// ==============================================================================
// trim_sar_tb.sv    Self-checking bench of the trim search
// ==============================================================================

`timescale 1ns / 1ps

module trim_sar_tb;

  localparam int    CELLS        = 7;
  localparam int    BITS         = 5;
  localparam int    CYCLE_LIMIT  = 1000;  // far beyond any search length
  localparam real   PERIOD_NS    = 1953.125;
  localparam int    STEP         = 15;    // trim step in units of 0.01% of Iu
  localparam int    SETS         = 4;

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
  // Cell and copier model
  // ----------------------------------------------------------------------------

  // Cell error against the reference, in units of 0.01% of Iu at code 16
  int offset [CELLS];
  int stored;

  function automatic int cell_error(int k, logic [BITS-1:0] code);
    return offset[k] + STEP * (int'(code) - 16);
  endfunction

  function automatic int expected_code(int k);
    expected_code = 0;
    for (int c = 0; c < 32; c++)
      if (cell_error(k, BITS'(c)) <= 0) expected_code = c;
  endfunction

  // The reference sits at zero error, so the copier stores zero
  always @(negedge store) begin
    stored = 0;
    if (checking && !sel[CELLS]) begin
      $display("error: store opened without the reference on the bus at cycle %0d", cycle);
      failures++;
    end
  end

  // The copier latch decides when sense ends and holds through decide
  always @(negedge sense) begin
    decisions++;
    cmp = 1'b0;
    for (int k = 0; k < CELLS; k++)
      if (sel[k]) cmp = cell_error(k, trim[k*BITS +: BITS]) > stored;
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
  // Search runs
  // ----------------------------------------------------------------------------

  task automatic run_search(int set);
    int code;

    for (int k = 0; k < CELLS; k++)
      case (set)
        0:       offset[k] = 7 * (k - 3) * STEP / 2 + 4;
        1:       offset[k] = (k % 2 ? 1 : -1) * (k * 37 + 11);
        2:       offset[k] = (k < 3 ? -300 : 300) + 3 * k;
        default: offset[k] = ($urandom % 461) - 230;
      endcase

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
    for (int k = 0; k < CELLS; k++) begin
      code = trim[k*BITS +: BITS];
      if (code != expected_code(k)) begin
        $display("error: set %0d cell %0d code %0d, expected %0d", set, k, code,
                 expected_code(k));
        failures++;
      end
    end
    $display("set %0d: done_cycle = %0d, codes %0d %0d %0d %0d %0d %0d %0d", set, done_cycle,
             trim[4:0], trim[9:5], trim[14:10], trim[19:15], trim[24:20], trim[29:25],
             trim[34:30]);
    checking = 1'b0;
  endtask

  int seed = 7;

  initial begin
    void'($urandom(seed));

    // Power up unknown, then assert reset before the first clock edge
    #1 rst_n = 1'b0;
    #5 check_reset_state("before the first edge");

    for (int set = 0; set < SETS; set++) run_search(set);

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
