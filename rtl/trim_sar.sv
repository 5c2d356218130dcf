// ==============================================================================
// trim_sar.sv    Successive-approximation trim search of the unit cells
// ==============================================================================

module trim_sar #(
  parameter int CELLS        = 7,
  parameter int BITS         = 5,
  parameter int PHASES       = 10,
  parameter int STORE_END    = 5,
  parameter int HOLD_PHASE   = 6,
  parameter int SENSE_FIRST  = 6,
  parameter int SENSE_LAST   = 8,
  parameter int FIRST_STORE  = 10
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  cmp,
  output logic [CELLS*BITS-1:0] trim,
  output logic [CELLS:0]        sel,
  output logic                  store,
  output logic                  sense,
  output logic                  en,
  output logic                  cal,
  output logic                  done
);

  localparam int                  LAST_PHASE = PHASES - 1;
  localparam logic [BITS-1:0]     MID_CODE   = BITS'(1) << (BITS - 1);

  // ----------------------------------------------------------------------------
  // Reset release
  // ----------------------------------------------------------------------------

  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // ----------------------------------------------------------------------------
  // Search state
  // ----------------------------------------------------------------------------

  logic [3:0]            phase,      phase_next;
  logic [4:0]            prime,      prime_next;
  logic [2:0]            cell_index, cell_index_next;
  logic [2:0]            bit_pos,    bit_pos_next;
  logic                  active,     active_next;
  logic                  finished,   finished_next;
  logic [CELLS*BITS-1:0] code,       code_next;

  int trial_bit;

  assign trial_bit = int'(cell_index) * BITS + int'(bit_pos);

  function automatic logic [CELLS*BITS-1:0] mid_scale();
    for (int k = 0; k < CELLS; k++)
      mid_scale[k*BITS +: BITS] = MID_CODE;
  endfunction

  always_comb begin
    phase_next      = phase;
    prime_next      = prime;
    cell_index_next = cell_index;
    bit_pos_next    = bit_pos;
    active_next     = active;
    finished_next   = finished;
    code_next       = code;

    if (!active && !finished) begin
      active_next     = 1'b1;
      phase_next      = '0;
      cell_index_next = '0;
      bit_pos_next    = 3'(BITS - 1);
    end else if (active && prime != '0) begin
      // Hold the first store longer: it starts from the copier's park, up to
      // 0.06 V away at ss_cold, and the copier's 2.9 us time constant there
      // would leave about 0.1% after six cycles
      prime_next = prime - 5'd1;
    end else if (active) begin
      if (phase == 4'(LAST_PHASE)) begin
        phase_next = '0;

        // Clear the trial bit when the cell sinks more than the reference
        if (cmp)
          code_next[trial_bit] = 1'b0;

        if (bit_pos != '0) begin
          bit_pos_next             = bit_pos - 3'd1;
          code_next[trial_bit - 1] = 1'b1;
        end else if (cell_index != 3'(CELLS - 1)) begin
          cell_index_next = cell_index + 3'd1;
          bit_pos_next    = 3'(BITS - 1);
        end else begin
          active_next   = 1'b0;
          finished_next = 1'b1;
        end
      end else begin
        phase_next = phase + 4'd1;
      end
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase      <= '0;
      prime      <= 5'(FIRST_STORE);
      cell_index <= '0;
      bit_pos    <= 3'(BITS - 1);
      active     <= 1'b0;
      finished   <= 1'b0;
      code       <= mid_scale();
    end else begin
      phase      <= phase_next;
      prime      <= prime_next;
      cell_index <= cell_index_next;
      bit_pos    <= bit_pos_next;
      active     <= active_next;
      finished   <= finished_next;
      code       <= code_next;
    end

  // ----------------------------------------------------------------------------
  // Phase outputs
  // ----------------------------------------------------------------------------

  logic             store_q, sense_q, ref_window, hold_q, cal_q;
  logic [CELLS-1:0] cell_window;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      store_q     <= 1'b0;
      sense_q     <= 1'b0;
      ref_window  <= 1'b0;
      hold_q      <= 1'b0;
      cell_window <= '0;
    end else begin
      store_q    <= active_next && phase_next <= 4'(STORE_END);
      sense_q    <= active_next && phase_next >= 4'(SENSE_FIRST)
                                && phase_next <= 4'(SENSE_LAST);
      ref_window <= active_next && phase_next <= 4'(HOLD_PHASE);
      hold_q     <= active_next && phase_next == 4'(HOLD_PHASE);
      for (int k = 0; k < CELLS; k++)
        cell_window[k] <= active_next && phase_next >= 4'(HOLD_PHASE)
                                      && cell_index_next == 3'(k);
    end

  // ----------------------------------------------------------------------------
  // Bus swap
  // ----------------------------------------------------------------------------

  // Swap on the falling edge, half a cycle after store opens on the quiet bus
  logic hold_late, test_bus;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      hold_late <= 1'b0;
      test_bus  <= 1'b0;
    end else begin
      hold_late <= hold_q;
      test_bus  <= |cell_window;
    end

  // Each select is a two-input AND whose inputs never move at the same edge
  always_comb begin
    sel[CELLS] = ref_window && !hold_late;
    for (int k = 0; k < CELLS; k++)
      sel[k] = cell_window[k] && test_bus;
  end

  // ----------------------------------------------------------------------------
  // Hand-over
  // ----------------------------------------------------------------------------

  // Move cal on the falling edge, away from the edge at which the latches sample
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) cal_q <= 1'b1;
    else          cal_q <= !finished;

  // Open the latch with the bus swap, so one edge moves both
  assign trim  = code;
  assign store = store_q;
  assign sense = sense_q && test_bus;
  assign en    = active;
  assign cal   = cal_q;
  assign done  = finished;

endmodule
