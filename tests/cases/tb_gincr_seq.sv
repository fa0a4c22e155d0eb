// -----------------------------------------------------------------------------
// tb_gincr_seq.sv  Stimulus replay and output log for gincr_seq
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_gincr_seq;

  localparam int MAX_LINES = 8192;
  localparam real PERIOD   = 1000.0;

  logic        clkd = 1'b0;
  logic        rst_n = 1'b1;
  logic        mode = 1'b0;
  logic [7:0]  cmp = 8'd0;
  logic        int_rst;
  logic        done;
  logic        result_n256;
  logic [7:0]  sel;
  logic [17:0] result;

  logic [9:0]  stimulus [MAX_LINES];
  string       stimulus_file;
  string       log_file;
  int          lines;
  int          log;

  gincr_seq dut (
    .clkd        (clkd),
    .rst_n       (rst_n),
    .mode        (mode),
    .cmp         (cmp),
    .int_rst     (int_rst),
    .done        (done),
    .result_n256 (result_n256),
    .sel         (sel),
    .result      (result)
  );

  // one line a cycle: post-edge sample, then the sample after the next input change
  // Icarus 13 returns 1 from $isunknown on any concatenation, so the unknown
  // flag is taken from the reduction XOR, which is x when any bit is x or z.
  task automatic record(input string tag, input int index);
    $fdisplay(log, "%s %0d %b %b %b %b %b %h", tag, index,
              (^{int_rst, done, result_n256, sel, result}) === 1'bx,
              int_rst, done, result_n256, sel, result);
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_file) ||
        !$value$plusargs("lines=%d", lines) ||
        !$value$plusargs("log=%s", log_file)) begin
      $display("ERROR: missing +stimulus, +lines or +log");
      $finish;
    end
    $readmemh(stimulus_file, stimulus, 0, lines - 1);
    log = $fopen(log_file, "w");

    // line i is applied half a period before edge i
    {rst_n, mode, cmp} = stimulus[0];
    #(PERIOD / 2);
    for (int i = 0; i < lines; i++) begin
      clkd = 1'b1;
      #(PERIOD / 4);
      record("post", i);
      #(PERIOD / 4);
      clkd = 1'b0;
      if (i + 1 < lines) {rst_n, mode, cmp} = stimulus[i + 1];
      #(PERIOD / 4);
      record("mid", i);
      #(PERIOD / 4);
    end
    $fclose(log);
    $finish;
  end

endmodule
