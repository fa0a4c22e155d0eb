// -----------------------------------------------------------------------------
// tb_gincr_power.sv  Routed sequencer in the model loop, for power
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_gincr_power;

  // ---------------------------------------------------------------------------
  // Timing within one clock period
  // ---------------------------------------------------------------------------
  localparam real PERIOD   = 1000.0;
  localparam real DRIVE_AT = 800.0;
  localparam real PEAK     = 0.4;     // V, sine amplitude
  localparam int  TIMEOUT  = 4000;    // periods

  // ---------------------------------------------------------------------------
  // Conversion plan
  // ---------------------------------------------------------------------------
  // Each conversion has its mode and either a DC level or a slice of a sine
  // whose period spans all the sine conversions of that mode.
  localparam int CONVERSIONS = 18;

  bit  plan_n256 [CONVERSIONS] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0,
                                   1, 1, 1, 1, 1, 1};
  bit  plan_sine [CONVERSIONS] = '{1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0,
                                   1, 1, 1, 1, 0, 0};
  real plan_dc   [CONVERSIONS] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0,
                                   -0.35, -0.1, 0.15, 0.3,
                                   0.0, 0.0, 0.0, 0.0, -0.2, 0.25};
  real sine_periods [2]        = '{8.0 * 64.0, 4.0 * 256.0};

  // ---------------------------------------------------------------------------
  // Model with the routed netlist as its sequencer
  // ---------------------------------------------------------------------------
  logic               clk   = 1'b0;
  logic               rst_n = 1'b0;
  logic               mode  = 1'b0;
  real                vin   = 0.0;
  logic               done;
  logic               result_n256;
  logic signed [17:0] result;
  logic        [7:0]  cmp;
  logic        [7:0]  sel;

  gincr_model dut (.*);

`ifdef SDF
  initial $sdf_annotate(`SDF, dut.seq);
`endif

  // ---------------------------------------------------------------------------
  // Conversions and activity window
  // ---------------------------------------------------------------------------
  // int_rst falls at the clkd edge that starts a conversion, so the window
  // from the first such edge to the one after the last conversion holds
  // whole conversions only.
  int  started  = 0;
  int  results  = 0;
  int  unknowns = 0;
  int  index;

  always @(posedge done) if (started > 0) results++;

  always @(negedge dut.int_rst) begin
    if (started == 0) begin
      $dumpfile(`VCD);
      $dumpvars(0, dut.seq);
    end
    if (started == CONVERSIONS) begin
      if (unknowns != 0) $fatal(1, "ERROR: %0d periods with unknown outputs", unknowns);
      if (results != CONVERSIONS)
        $fatal(1, "ERROR: %0d results for %0d conversions", results, CONVERSIONS);
      $display("conversions = %0d", CONVERSIONS);
      $finish;
    end
    started++;
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  initial begin
    for (int period = 0; period < TIMEOUT; period++) begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(DRIVE_AT - PERIOD / 2);

      if (period == 2) rst_n = 1'b1;
      if (started > 0 && ((^{sel, result, done, result_n256}) === 1'bx)) unknowns++;

      // the clkd edge after a high int_rst may start the next conversion
      index = (dut.int_rst && started < CONVERSIONS) ? started : started - 1;
      if (index < 0) index = 0;
      mode = plan_n256[index];
      if (plan_sine[index])
        vin = PEAK * $sin(2.0 * 3.14159265358979 * period / sine_periods[plan_n256[index]]);
      else
        vin = plan_dc[index];

      #(PERIOD - DRIVE_AT);
    end
    $fatal(1, "ERROR: %0d conversions of %0d in %0d periods", started, CONVERSIONS, TIMEOUT);
  end

endmodule
