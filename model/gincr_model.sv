// -----------------------------------------------------------------------------
// gincr_model.sv  Real-number model of the gincr modulator
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gincr_model #(
  parameter string PARAMS    = "",    // block figures at the corner, one "name value" a line; "" = nominal
  parameter bit    FIXED_SEL = 1'b0,  // thermometer DAC selection in place of Smart-DEM
  parameter bit    NOISE     = 1'b1,
  parameter real   MISMATCH  = 0.002, // DAC element sigma
  parameter int    SEED      = 1
) (
  input  logic               clk,     // 1 MHz, rising edge starts a cycle
  input  logic               rst_n,
  input  logic               mode,    // 0: N = 64, 1: N = 256
  input  real                vin,     // differential input, V
  output logic               done,
  output logic               result_n256,
  output logic signed [17:0] result,
  output logic [7:0]         cmp,     // comparator outputs registered by clkd
  output logic [7:0]         sel      // DAC selection used in the transfer
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam real VREF     = 0.5;
  localparam real DELTA    = VREF / 4.0;
  localparam real PI       = 3.14159265358979;
  localparam real T_CLOCK  = 1.0e-6;
  localparam int  POLES    = 40;      // flicker poles, two an octave from 0.5 Hz
  localparam real F_LOWEST = 0.5;     // Hz

  // ---------------------------------------------------------------------------
  // Block figures, nominal unless PARAMS names a file
  // ---------------------------------------------------------------------------
  localparam int FIGURES = 22;

  string names [FIGURES] = '{
    "int1_gain", "int1_leak", "int1_offset", "int1_settle_error",
    "int2_gain", "int2_leak", "int2_offset", "int2_settle_error",
    "sum_v1", "sum_v2", "noise_white", "flicker_1hz",
    "threshold_1", "threshold_2", "threshold_3", "threshold_4",
    "threshold_5", "threshold_6", "threshold_7", "threshold_8",
    "int1_swing", "int2_swing"
  };

  // noise_white is V rms a sample at the input, flicker_1hz V/sqrt(Hz) at v_g,
  // the swings are the largest differential outputs in V
  real figure [FIGURES] = '{
    0.5, 0.0, 0.0, 0.0,
    1.0, 0.0, 0.0, 0.0,
    4.0, 2.0, 143.0e-6, 2.8e-6,
    -0.4375, -0.3125, -0.1875, -0.0625,
    0.0625, 0.1875, 0.3125, 0.4375,
    1.2, 1.2
  };

  real int1_gain, int1_leak, int1_offset, int1_settle_error;
  real int2_gain, int2_leak, int2_offset, int2_settle_error;
  real sum_v1, sum_v2, noise_white, flicker_1hz;
  real threshold [8];
  real int1_swing, int2_swing;

  // Every figure must be given once the file is named, so a block run that
  // printed nothing can never fall back to a nominal value.
  task automatic read_params(input string path);
    int             file, count, index;
    string          line, name;
    real            value;
    bit [FIGURES-1:0] seen;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "gincr_model: cannot open %s", path);
    seen = '0;
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      if (count <= 1) continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "gincr_model: unparsed line in %s: %s", path, line);
      index = -1;
      for (int i = 0; i < FIGURES; i++)
        if (names[i] == name) index = i;
      if (index < 0) $fatal(1, "gincr_model: unknown figure %s in %s", name, path);
      figure[index] = value;
      seen[index]   = 1'b1;
    end
    $fclose(file);
    for (int i = 0; i < FIGURES; i++)
      if (!seen[i]) $fatal(1, "gincr_model: %s lacks %s", path, names[i]);
  endtask

  task automatic unpack_figures();
    int1_gain         = figure[0];
    int1_leak         = figure[1];
    int1_offset       = figure[2];
    int1_settle_error = figure[3];
    int2_gain         = figure[4];
    int2_leak         = figure[5];
    int2_offset       = figure[6];
    int2_settle_error = figure[7];
    sum_v1            = figure[8];
    sum_v2            = figure[9];
    noise_white       = figure[10];
    flicker_1hz       = figure[11];
    for (int i = 0; i < 8; i++) threshold[i] = figure[12 + i];
    int1_swing        = figure[20];
    int2_swing        = figure[21];
    if (!(int1_swing > 0.0 && int2_swing > 0.0))
      $fatal(1, "gincr_model: output swings must be positive");
  endtask

  // Icarus's $abs is no standard task, and Verilator, which runs the model's
  // records, has no such call.
  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real limit(input real value, input real swing);
    return value > swing ? swing : (value < -swing ? -swing : value);
  endfunction

  // ---------------------------------------------------------------------------
  // DAC element errors and flicker poles
  // ---------------------------------------------------------------------------
  int  seed_mismatch;
  int  seed_noise;
  real element_error [8];
  real pole_rho      [POLES];
  real pole_drive    [POLES];
  real pole_state    [POLES];

  // unit normal draws, one seed for the DAC and one for the noise
  function real mismatch_draw();
    return $dist_normal(seed_mismatch, 0, 1000000) / 1.0e6;
  endfunction

  function real noise_draw();
    return $dist_normal(seed_noise, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    real mean, ratio, pole, variance;
    if (PARAMS != "") read_params(PARAMS);
    unpack_figures();

    // only the spread about the mean remains once input and DAC share Cu
    seed_mismatch = SEED;
    mean = 0.0;
    for (int i = 0; i < 8; i++) begin
      element_error[i] = MISMATCH * mismatch_draw();
      mean += element_error[i] / 8.0;
    end
    for (int i = 0; i < 8; i++) element_error[i] -= mean;

    // Equal variance b ln(r) in each pole spaced by r gives b/f between the
    // outer poles.
    ratio    = $sqrt(2.0);
    variance = flicker_1hz * flicker_1hz * $ln(ratio);
    seed_noise = SEED + 7919;
    for (int i = 0; i < POLES; i++) begin
      pole          = F_LOWEST * ratio ** i;
      pole_rho[i]   = $exp(-2.0 * PI * pole * T_CLOCK);
      pole_drive[i] = $sqrt(variance * (1.0 - pole_rho[i] * pole_rho[i]));
      pole_state[i] = $sqrt(variance) * noise_draw();
    end
  end

  // ---------------------------------------------------------------------------
  // Clock phases
  // ---------------------------------------------------------------------------
  // clkd rises 530 ns after clk and falls with the p1 side, 10 ns after the
  // next rise of clk, as the clock generator places it (clkgen at tt).
  logic clkd = 1'b0;

  always @(posedge clk) begin
    clkd <= #10 1'b0;
    clkd <= #530 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  logic [7:0] decision = '0;
  logic [7:0] sel_dem;
  logic       int_rst;

  gincr_seq seq (
    .clkd        (clkd),
    .rst_n       (rst_n),
    .mode        (mode),
    .cmp         (decision),
    .int_rst     (int_rst),
    .done        (done),
    .result_n256 (result_n256),
    .sel         (sel_dem),
    .result      (result)
  );

  always @(posedge clkd) cmp <= decision;

  always_comb
    if (FIXED_SEL)
      for (int i = 0; i < 8; i++) sel[i] = (i < $countones(cmp));
    else
      sel = sel_dem;

  // ---------------------------------------------------------------------------
  // Loop
  // ---------------------------------------------------------------------------
  real v1 = 0.0;
  real v2 = 0.0;
  real x, v1_sampled, y, dac, noise, target;
  real v1_peak = 0.0;
  real v2_peak = 0.0;
  real y_peak  = 0.0;

  always @(posedge clk) begin
    // p1: x on Cs, v1 onto Cs2, both held for the summing network
    #500;
    x          = vin;
    v1_sampled = v1;

    // strobe: y = x + 4 v1 + 2 v2 against the ladder
    #5;
    y = x + sum_v1 * v1 + sum_v2 * v2;
    for (int i = 0; i < 8; i++) decision[i] = (y > threshold[i]);
    if (magnitude(y) > y_peak) y_peak = magnitude(y);

    // p2: charge transfer, or both integrators cleared in the reset cycle
    #55;
    if (int_rst) begin
      v1 = 0.0;
      v2 = 0.0;
    end else begin
      dac = 0.0;
      for (int i = 0; i < 8; i++)
        dac += (sel[i] ? 1.0 : -1.0) * (1.0 + element_error[i]) * DELTA / 2.0;

      noise = 0.0;
      if (NOISE) begin
        noise = noise_white * noise_draw();
        for (int i = 0; i < POLES; i++) begin
          pole_state[i] = pole_rho[i] * pole_state[i] + pole_drive[i] * noise_draw();
          noise += pole_state[i];
        end
      end

      target = (1.0 - int1_leak) * v1 + int1_gain * (x - dac + noise + int1_offset);
      v1     = limit(target - int1_settle_error * (target - v1), int1_swing);
      target = (1.0 - int2_leak) * v2 + int2_gain * (v1_sampled + int2_offset);
      v2     = limit(target - int2_settle_error * (target - v2), int2_swing);
    end
    if (magnitude(v1) > v1_peak) v1_peak = magnitude(v1);
    if (magnitude(v2) > v2_peak) v2_peak = magnitude(v2);
  end

endmodule
