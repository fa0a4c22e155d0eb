// -----------------------------------------------------------------------------
// gincr_model_run.sv  Stimulus and result log around the model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Icarus 13 cannot bind one string parameter to another, so the figure file
// comes in as the macro MODEL_PARAMS, a string literal.
`ifndef MODEL_PARAMS
  `define MODEL_PARAMS ""
`endif

module gincr_model_run #(
  parameter bit    FIXED_SEL = 1'b0,
  parameter bit    NOISE     = 1'b1,
  parameter real   MISMATCH  = 0.002,
  parameter int    SEED      = 1
);

  localparam real PI = 3.14159265358979;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               mode = 1'b1;
  real                vin = 0.0;
  logic               done;
  logic               result_n256;
  logic signed [17:0] result;
  logic [7:0]         cmp;
  logic [7:0]         sel;

  gincr_model #(
    .PARAMS    (`MODEL_PARAMS),
    .FIXED_SEL (FIXED_SEL),
    .NOISE     (NOISE),
    .MISMATCH  (MISMATCH),
    .SEED      (SEED)
  ) dut (.*);

  always #500 clk = !clk;

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // A sine is given by +amplitude and +frequency and moves every cycle. DC
  // levels come from +levels, one a line, each held for one conversion.
  real   amplitude, frequency, levels [$];
  int    conversions, count, file, length;
  string path, output_path;
  bit    sine;

  initial begin
    real value;
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "gincr_model_run: +out missing");
    if (!$value$plusargs("n=%d", length) || !(length == 64 || length == 256))
      $fatal(1, "gincr_model_run: +n must be 64 or 256");
    mode = (length == 256);
    sine = $value$plusargs("amplitude=%f", amplitude);
    if (sine) begin
      if (!$value$plusargs("frequency=%f", frequency) || !$value$plusargs("conversions=%d", conversions))
        $fatal(1, "gincr_model_run: a sine needs +frequency and +conversions");
    end else begin
      if (!$value$plusargs("levels=%s", path)) $fatal(1, "gincr_model_run: +levels or +amplitude needed");
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "gincr_model_run: cannot open %s", path);
      while ($fscanf(file, "%f", value) == 1) levels.push_back(value);
      $fclose(file);
      conversions = levels.size();
      if (conversions == 0) $fatal(1, "gincr_model_run: %s holds no level", path);
      vin = levels[0];
    end
    file = $fopen(output_path, "w");
    #2200 rst_n = 1'b1;
  end

  always @(posedge clk)
    if (sine) vin = amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);

  // ---------------------------------------------------------------------------
  // Results
  // ---------------------------------------------------------------------------
  always @(posedge done) begin
    if (result_n256 != mode) $fatal(1, "gincr_model_run: result_n256 does not match the mode");
    $fdisplay(file, "%.9e %0d", sine ? 0.0 : levels[count], result);
    count++;
    if (count == conversions) begin
      $fdisplay(file, "v1_peak %.9e", dut.v1_peak);
      $fdisplay(file, "v2_peak %.9e", dut.v2_peak);
      $fdisplay(file, "y_peak %.9e", dut.y_peak);
      $fclose(file);
      $finish;
    end
    if (!sine) vin = levels[count];
  end

endmodule
