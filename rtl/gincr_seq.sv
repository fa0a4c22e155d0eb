// -----------------------------------------------------------------------------
// gincr_seq.sv  Conversion sequencer, Smart-DEM and double accumulator
// -----------------------------------------------------------------------------
module gincr_seq (
  input  logic               clkd,
  input  logic               rst_n,
  input  logic               mode,
  input  logic [7:0]         cmp,
  output logic               int_rst,
  output logic               done,
  output logic               result_n256,
  output logic [7:0]         sel,
  output logic signed [17:0] result
);

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------
  logic [1:0] rst_sync;
  logic       reset;

  always_ff @(posedge clkd or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign reset = !rst_sync[1];

  // ---------------------------------------------------------------------------
  // Conversion counter
  // ---------------------------------------------------------------------------
  // cycle is the index k of the running cycle, 1..N, and 0 in reset.
  logic [8:0] cycle;
  logic       n256;
  logic [8:0] length;
  logic       last;
  logic [8:0] cycle_next;

  assign length     = n256 ? 9'd256 : 9'd64;
  assign last       = (cycle == 9'd0) || (cycle == length);
  assign cycle_next = last ? 9'd1 : cycle + 9'd1;

  always_ff @(posedge clkd or posedge reset)
    if (reset) begin
      cycle   <= 9'd0;
      n256    <= 1'b0;
      int_rst <= 1'b1;
    end else begin
      cycle   <= cycle_next;
      if (last) n256 <= mode;
      int_rst <= !last && (cycle == length - 9'd1);
    end

  // ---------------------------------------------------------------------------
  // Quantizer code
  // ---------------------------------------------------------------------------
  // level holds p = d + 4, the number of comparators that are high.
  logic [3:0] level;
  logic [3:0] ones;

  always_comb begin
    ones = 4'd0;
    for (int i = 0; i < 8; i++) ones = ones + {3'd0, cmp[i]};
  end

  always_ff @(posedge clkd or posedge reset)
    if (reset) level <= 4'd4;
    else       level <= ones;

  // ---------------------------------------------------------------------------
  // Smart-DEM selection
  // ---------------------------------------------------------------------------
  // The rank of each element is registered one cycle ahead, so sel is only a
  // compare of the registered level against the registered rank.
  logic [2:0] rank [8];

  always_comb
    for (int i = 0; i < 8; i++) sel[i] = ({1'b0, rank[i]} < level);

  // ---------------------------------------------------------------------------
  // Smart-DEM weights
  // ---------------------------------------------------------------------------
  // The weights are kept modulo 1024 and never reduced by their minimum. Their
  // spread stays within 507, so the sign of a 10-bit difference orders any
  // two of them, and only the order sets the ranks. The weights are taken on
  // the falling edge of clkd, once sel has settled, so the ranking compares
  // see one clean step a cycle instead of the adders' glitches.
  // Each element's weight register gets a clock of its own below, and the
  // d_cosim build takes that for several drivers of one array. Registers
  // declared in the loop would get dotted names, which Icarus cannot find
  // from the flow's SDF.
  /* verilator lint_off MULTIDRIVEN */
  logic [9:0] weight     [8];
  /* verilator lint_on MULTIDRIVEN */
  logic [9:0] weight_sum [8];
  logic [9:0] difference;
  logic [7:0] ahead      [8];
  logic [2:0] rank_next  [8];
  logic [8:0] increment;

  // W(k) = N - k - 1, clamped at zero for the last two cycles
  assign increment = (cycle + 9'd1 < length) ? length - cycle - 9'd1 : 9'd0;

  always_comb begin
    for (int i = 0; i < 8; i++)
      weight_sum[i] = weight[i] + (sel[i] ? {1'b0, increment} : 10'd0);

    // ahead[i][j], j < i: element j ranks ahead of element i, ties included
    for (int i = 0; i < 8; i++) begin
      ahead[i] = 8'd0;
      for (int j = 0; j < i; j++) begin
        difference  = weight[i] - weight[j];
        ahead[i][j] = !difference[9];
      end
    end

    for (int i = 0; i < 8; i++) begin
      rank_next[i] = 3'd0;
      for (int j = 0; j < i; j++)     rank_next[i] = rank_next[i] + {2'd0, ahead[i][j]};
      for (int j = i + 1; j < 8; j++) rank_next[i] = rank_next[i] + {2'd0, !ahead[j][i]};
    end
  end

  // A weight changes only while its element is selected or when a conversion
  // ends, so each element's falling edge is gated. The enable settles while
  // clkd is high and holds while it is low, so the OR gate needs no latch.
  logic [7:0] weight_enable;
  logic [7:0] weight_clock;

  assign weight_enable = sel | {8{last}};
  assign weight_clock  = {8{clkd}} | ~weight_enable;

  for (genvar i = 0; i < 8; i++) begin : element
    always_ff @(negedge weight_clock[i] or posedge reset)
      if (reset)     weight[i] <= 10'd0;
      else if (last) weight[i] <= 10'd0;
      else           weight[i] <= weight_sum[i];
  end

  always_ff @(posedge clkd or posedge reset)
    if (reset)
      for (int i = 0; i < 8; i++) rank[i] <= 3'(i);
    else if (last)
      for (int i = 0; i < 8; i++) rank[i] <= 3'(i);
    else
      for (int i = 0; i < 8; i++) rank[i] <= rank_next[i];

  // ---------------------------------------------------------------------------
  // Double accumulator
  // ---------------------------------------------------------------------------
  // At the edge that ends cycle N - 2, sum2 holds sum of (N - 1 - k) d[k].
  logic signed [4:0]  code;
  logic signed [10:0] sum1;
  logic signed [17:0] sum2;
  logic signed [10:0] sum1_next;
  logic signed [17:0] sum2_next;
  logic               load;

  assign code      = $signed({1'b0, level}) - 5'sd4;
  assign sum1_next = sum1 + 11'(code);
  assign sum2_next = sum2 + 18'(sum1_next);
  assign load      = !last && (cycle == length - 9'd2);

  always_ff @(posedge clkd or posedge reset)
    if (reset) begin
      sum1 <= '0;
      sum2 <= '0;
      done <= 1'b0;
    end else begin
      if (last) begin
        sum1 <= '0;
        sum2 <= '0;
      end else begin
        sum1 <= sum1_next;
        sum2 <= sum2_next;
      end
      done <= load;
    end

  // The result is clocked once a conversion. Its enable is taken on the falling
  // edge, so it holds while clkd is high and the AND gate cannot glitch.
  logic result_enable;
  logic result_clock;

  always_ff @(negedge clkd or posedge reset)
    if (reset) result_enable <= 1'b0;
    else       result_enable <= load;

  assign result_clock = clkd & result_enable;

  always_ff @(posedge result_clock or posedge reset)
    if (reset) begin
      result      <= '0;
      result_n256 <= 1'b0;
    end else begin
      result      <= sum2_next;
      result_n256 <= n256;
    end

endmodule
