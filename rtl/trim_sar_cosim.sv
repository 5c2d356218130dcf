// ==============================================================================
// trim_sar_cosim.sv    Trim search packed for d_cosim
// ==============================================================================

// Pack the ports into vectors: vlnggen reorders separate ports, and its shim
// reads output bits through a 32-bit mask, so no output vector may pass 32 bits
module trim_sar_cosim (
  input  logic [2:0]  digital_in,
  output logic [23:0] first_out,
  output logic [23:0] second_out
);

  logic [34:0] trim;
  logic [7:0]  sel;
  logic        store, sense, en, cal, done;

  trim_sar core (
    .clk   (digital_in[2]),
    .rst_n (digital_in[1]),
    .cmp   (digital_in[0]),
    .trim  (trim),
    .sel   (sel),
    .store (store),
    .sense (sense),
    .en    (en),
    .cal   (cal),
    .done  (done)
  );

  assign {first_out, second_out} = {trim, sel, store, sense, en, cal, done};

endmodule
