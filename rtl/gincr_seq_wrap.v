// -----------------------------------------------------------------------------
// gincr_seq_wrap.v  Vector wrapper of gincr_seq for d_cosim
// -----------------------------------------------------------------------------
// vlnggen reorders separate ports, so the bridge sees one vector each way.
module gincr_seq_wrap (
  input  [10:0] din,
  output [28:0] dout
);

  wire        int_rst;
  wire        done;
  wire        result_n256;
  wire [7:0]  sel;
  wire [17:0] result;

  gincr_seq seq (
    .clkd        (din[10]),
    .rst_n       (din[9]),
    .mode        (din[8]),
    .cmp         (din[7:0]),
    .int_rst     (int_rst),
    .done        (done),
    .result_n256 (result_n256),
    .sel         (sel),
    .result      (result)
  );

  assign dout = {int_rst, done, result_n256, sel, result};

endmodule
