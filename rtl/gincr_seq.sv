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
  logic [8:0] weight      [8];
  logic [8:0] weight_sum  [8];
  logic [8:0] weight_next [8];
  logic [2:0] rank_next   [8];
  logic [8:0] increment;
  logic [8:0] minimum;

  // W(k) = N - k - 1, clamped at zero for the last two cycles
  assign increment = (cycle + 9'd1 < length) ? length - cycle - 9'd1 : 9'd0;

  always_comb begin
    for (int i = 0; i < 8; i++)
      weight_sum[i] = weight[i] + (sel[i] ? increment : 9'd0);

    minimum = weight_sum[0];
    for (int i = 1; i < 8; i++)
      if (weight_sum[i] < minimum) minimum = weight_sum[i];

    for (int i = 0; i < 8; i++)
      weight_next[i] = weight_sum[i] - minimum;

    // ties rank the lower index first
    for (int i = 0; i < 8; i++) begin
      rank_next[i] = 3'd0;
      for (int j = 0; j < 8; j++)
        if ((weight_next[j] < weight_next[i]) ||
            ((weight_next[j] == weight_next[i]) && (j < i)))
          rank_next[i] = rank_next[i] + 3'd1;
    end
  end

  always_ff @(posedge clkd or posedge reset)
    if (reset) begin
      for (int i = 0; i < 8; i++) begin
        weight[i] <= 9'd0;
        rank[i]   <= 3'(i);
      end
    end else if (last) begin
      for (int i = 0; i < 8; i++) begin
        weight[i] <= 9'd0;
        rank[i]   <= 3'(i);
      end
    end else begin
      for (int i = 0; i < 8; i++) begin
        weight[i] <= weight_next[i];
        rank[i]   <= rank_next[i];
      end
    end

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
      sum1        <= '0;
      sum2        <= '0;
      result      <= '0;
      result_n256 <= 1'b0;
      done        <= 1'b0;
    end else begin
      if (last) begin
        sum1 <= '0;
        sum2 <= '0;
      end else begin
        sum1 <= sum1_next;
        sum2 <= sum2_next;
      end
      if (load) begin
        result      <= sum2_next;
        result_n256 <= n256;
      end
      done <= load;
    end

endmodule
