// -----------------------------------------------------------------------------
// tb_gincr_reset.sv  Reset test of the model for unknown outputs
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_gincr_reset;

  localparam real PERIOD = 1000.0;
  localparam real SAMPLE = 10.0;
  localparam real SKEW   = 3.0;
  localparam int  BITS   = 1 + 1 + 18 + 8 + 8 + 1;

  // ---------------------------------------------------------------------------
  // Model
  // ---------------------------------------------------------------------------
  logic               clk   = 1'b0;
  logic               rst_n = 1'b1;
  logic               mode  = 1'b0;
  real                vin   = 0.1;
  logic               done;
  logic               result_n256;
  logic signed [17:0] result;
  logic        [7:0]  cmp;
  logic        [7:0]  sel;
  logic               int_rst;

  gincr_model dut (.*);

  // The sequencer's own int_rst is no port of the model, so it is reached by
  // its hierarchical name. logic.py finds the instance name in the model.
  assign int_rst = dut.`SEQUENCER.int_rst;

  // first rising edge at one period, so edges fall on whole periods
  initial begin
    #(PERIOD);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // ---------------------------------------------------------------------------
  // Unknown-bit monitor
  // ---------------------------------------------------------------------------
  // Every bit is compared on its own because Icarus 13 returns 1 from
  // $isunknown on any concatenation.
  logic [BITS-1:0] outputs;
  bit              armed = 1'b0;
  int              unknowns = 0;
  int              samples = 0;
  int              dones = 0;
  int              int_rst_falls = 0;

  assign outputs = {done, result_n256, result, sel, cmp, int_rst};

  function automatic string bit_name(input int index);
    if (index == 0)  return "int_rst";
    if (index < 9)   return $sformatf("cmp[%0d]", index - 1);
    if (index < 17)  return $sformatf("sel[%0d]", index - 9);
    if (index < 35)  return $sformatf("result[%0d]", index - 17);
    if (index == 35) return "result_n256";
    return "done";
  endfunction

  // Samples sit 3 ns off the 10 ns grid, so none falls on a clock or clkd edge.
  initial begin
    #(SKEW);
    forever begin
      #(SAMPLE);
      if (armed) begin
        samples++;
        for (int i = 0; i < BITS; i++)
          if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
            if (unknowns < 20)
              $display("UNKNOWN %s at %0.1f ns", bit_name(i), $realtime);
            unknowns++;
          end
      end
    end
  end

  always @(posedge done) if (armed) dones++;
  always @(negedge int_rst) if (armed) int_rst_falls++;

  // ---------------------------------------------------------------------------
  // Reset points
  // ---------------------------------------------------------------------------
  // assert rst_n at a time within the clock period, hold it, then release it
  task automatic pulse(input real offset, input real width, input bit next_mode);
    real into;
    into = $realtime - PERIOD * $floor($realtime / PERIOD);
    #(offset - into + (offset < into ? PERIOD : 0.0));
    rst_n = 1'b0;
    armed = 1'b1;
    #(width);
    mode  = next_mode;
    rst_n = 1'b1;
  endtask

  task automatic cycles(input int count);
    #(PERIOD * count);
  endtask

  initial begin
    // clock runs before the first reset, outputs may be unknown here
    cycles(3);

    // first reset, released between clkd edges
    pulse(317.0, 2 * PERIOD + 483.0, 1'b0);
    cycles(30);

    // N = 64, mid-conversion, just after clkd
    pulse(540.0, 1.5 * PERIOD, 1'b0);
    cycles(64 + 20);

    // N = 64, in cycle N while int_rst is high
    @(posedge int_rst);
    pulse(100.0, 300.0, 1'b1);
    cycles(130);

    // N = 256, mid-conversion, released near clkd (530 ns)
    pulse(529.0, PERIOD + 1.0, 1'b1);
    cycles(40);

    // N = 256, while done is high, input beyond the span
    @(posedge done);
    vin = 0.6;
    pulse(800.0, 2 * PERIOD, 1'b1);
    cycles(200);

    // N = 256, short pulse between clkd edges
    vin = -0.45;
    pulse(700.0, 10.0, 1'b0);
    cycles(40);

    // N = 64 after the mode change, left to run two conversions
    vin = 0.2;
    pulse(5.0, 3 * PERIOD, 1'b0);
    cycles(2 * 64 + 10);

    if (dones == 0 || int_rst_falls == 0) begin
      $display("ERROR: the sequencer did not run after reset (%0d done, %0d int_rst falls)",
               dones, int_rst_falls);
      $fatal(1);
    end
    $display("reset samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
