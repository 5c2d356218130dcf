// ==============================================================================
// model_bench.sv    Runs the modulator model from plusargs
// ==============================================================================

`timescale 1ns / 1fs

module model_bench;

  localparam int CELLS = 7;

  jujac_model modulator ();

  // ----------------------------------------------------------------------------
  // Plusargs
  // ----------------------------------------------------------------------------

  string parameters, waveform, codes_path;
  int    cycles   = 1024;
  int    substeps = 64;
  int    seed     = 1;
  int    search   = 1;
  real   residual, amplitude, frequency;
  bit    use_residual, use_sine, use_waveform, write_codes;

  task automatic read_plusargs();
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "usage: +parameters=FILE is required");
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("substeps=%d", substeps));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("search=%d", search));
    use_residual = $value$plusargs("residual=%f", residual);
    use_sine     = $value$plusargs("amplitude_a=%f", amplitude);
    use_waveform = $value$plusargs("waveform=%s", waveform);
    write_codes  = $value$plusargs("codes=%s", codes_path);
    if (use_sine && !$value$plusargs("frequency_hz=%f", frequency))
      $fatal(1, "usage: +amplitude_a needs +frequency_hz");

    if (cycles < 1)                       $fatal(1, "usage: +cycles must be at least 1");
    if (substeps < 2 || substeps % 2 != 0) $fatal(1, "usage: +substeps must be even and at least 2");
    if (search != 0 && search != 1)       $fatal(1, "usage: +search is 0 or 1");
    if (use_sine && use_waveform)         $fatal(1, "usage: give a sine or a waveform, not both");
  endtask

  // ----------------------------------------------------------------------------
  // Report
  // ----------------------------------------------------------------------------

  task automatic print_trim(string mode);
    real   mean, residual_pct;
    string line;

    mean = 0.0;
    for (int k = 0; k < CELLS; k++) mean += modulator.unit_current[k] / CELLS;

    $display("trim_mode = %s", mode);
    if (mode == "residual")
      $display("residual_pattern = +1 +1 +1 0 -1 -1 -1 (worst aligned, residual %g)", residual);
    if (mode == "search") $display("done_cycle = %0d", modulator.done_cycle);

    line = "trim_code =";
    for (int k = 0; k < CELLS; k++) line = {line, $sformatf(" %0d", modulator.trim_code[k])};
    $display("%s", line);
    line = "unit_current_a =";
    for (int k = 0; k < CELLS; k++) line = {line, $sformatf(" %.6e", modulator.unit_current[k])};
    $display("%s", line);
    line = "residual_pct =";
    for (int k = 0; k < CELLS; k++) begin
      residual_pct = 100.0 * (modulator.unit_current[k] - mean) / mean;
      line = {line, residual_pct < 0.0 ? " -" : " +", $sformatf("%.4f", residual_pct < 0.0 ? -residual_pct : residual_pct)};
    end
    $display("%s", line);
  endtask

  task automatic print_model();
    real pole1, pole2;
    pole1 = modulator.integ1_conductance / (2.0 * modulator.PI * modulator.integ1_capacitance);
    pole2 = modulator.integ2_conductance / (2.0 * modulator.PI * modulator.integ2_capacitance);
    $display("model = real-number model, %0d sub-steps a period, seed %0d", substeps, seed);
    $display("noise = estimate from .noise, white %.4e A^2/Hz, flicker %.4e A^2 (S = white + flicker / f)",
             modulator.noise_white, modulator.noise_flicker);
    $display("leak_pole_hz = %.3f %.3f", pole1, pole2);
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  initial begin
    int  file;
    real total;

    read_plusargs();
    modulator.load_parameters(parameters);
    modulator.seed_random(seed);
    print_model();

    if (use_residual) begin
      modulator.trim_residual(residual);
      print_trim("residual");
    end else if (search == 1) begin
      modulator.trim_by_search();
      print_trim("search");
    end else begin
      modulator.trim_mid_scale();
      print_trim("mid-scale");
    end

    if (use_sine) begin
      modulator.set_sine(amplitude, frequency);
      $display("input = sine %g A peak at %g Hz", amplitude, frequency);
    end else if (use_waveform) begin
      modulator.load_waveform(waveform);
      $display("input = waveform %s, %0d points", waveform, modulator.source_time.size());
    end else
      $display("input = none");

    modulator.convert(cycles, substeps);

    total = 0.0;
    for (int i = 0; i < modulator.codes.size(); i++) total += modulator.codes[i];
    $display("cycles = %0d", cycles);
    $display("mean_code = %.6f", total / cycles);

    if (write_codes) begin
      file = $fopen(codes_path, "w");
      if (file == 0) $fatal(1, "codes: cannot write %s", codes_path);
      for (int i = 0; i < modulator.codes.size(); i++) $fdisplay(file, "%0d", modulator.codes[i]);
      $fclose(file);
    end
    $finish;
  end

endmodule
