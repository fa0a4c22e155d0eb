// -----------------------------------------------------------------------------
// tb_gincr_logic.sv  Self-checking bench of the model's sequencer
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_gincr_logic;

  // ---------------------------------------------------------------------------
  // Timing within one clock period
  // ---------------------------------------------------------------------------
  // cmp and the outputs are read during the transfer, after clkd (530 ns).
  // Inputs change at 800 ns, between clkd and the next clock edge, so mode
  // and rst_n are seen alike by clk and clkd.
  localparam real PERIOD      = 1000.0;
  localparam real CHECK_AT    = 700.0;
  localparam real DRIVE_AT    = 800.0;

  localparam int  SEED        = 20261;
  localparam real BEYOND      = 0.5;    // V, past the 0.4 V span
  localparam int  REPORT_MAX  = 20;
  localparam int  OFFSETS     = 9;      // mode edges at -4..+4 cycles of a boundary
  localparam int  SINE_CYCLES = 20 * 64;

  // ---------------------------------------------------------------------------
  // Model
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

  // ---------------------------------------------------------------------------
  // Ideal Smart-DEM and double accumulator
  // ---------------------------------------------------------------------------
  int          sync;                 // clkd edges seen with rst_n high, up to 2
  bit          running;
  int          cycle;                // k = 1..N of the running conversion
  int          length;               // N
  int          weight [8];
  bit   [7:0]  chosen;
  logic [7:0]  cmp_sample;
  longint      period;
  longint      sum;
  longint      expect_result;
  bit          expect_n256;
  int          conversions;          // conversions started
  int          checked;              // results compared at done
  int          checked_n256;
  int          resets;
  int          selections;
  int          sel_errors;
  int          done_errors;
  int          result_errors;
  int          unknown_errors;
  int          level_seen [9];

  // count elements of smallest weight, ties to the lower index
  function automatic bit [7:0] smallest(input int count);
    bit [7:0] taken;
    int       best;
    taken = '0;
    repeat (count) begin
      best = -1;
      for (int i = 0; i < 8; i++)
        if (!taken[i] && (best < 0 || weight[i] < weight[best])) best = i;
      taken[best] = 1'b1;
    end
    return taken;
  endfunction

  function automatic bit has_unknown(input logic [31:0] value, input int width);
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz) return 1'b1;
    return 1'b0;
  endfunction

  task automatic report(input string what);
    if (sel_errors + done_errors + result_errors + unknown_errors <= REPORT_MAX)
      $display("MISMATCH %s in period %0d: cycle %0d of %0d, cmp %b sel %b want %b, done %b, result %0d n256 %b want %0d %b",
               what, period, cycle, length, cmp_sample, sel, chosen, done, result,
               result_n256, expect_result, expect_n256);
  endtask

  // One reference step per clkd edge, then every output compared with it.
  // rst_n and mode change only at DRIVE_AT, so here they hold the values
  // that the last clkd edge saw.
  task automatic step;
    int level;
    int minimum;

    if (!rst_n) begin
      sync          = 0;
      running       = 1'b0;
      expect_result = 0;
      expect_n256   = 1'b0;
    end else if (sync < 2) begin
      sync++;
    end else begin
      if (!running || cycle == length) begin
        running = 1'b1;
        cycle   = 1;
        length  = mode ? 256 : 64;
        sum     = 0;
        for (int i = 0; i < 8; i++) weight[i] = 0;
        conversions++;
      end else begin
        for (int i = 0; i < 8; i++)
          if (chosen[i]) weight[i] += length - cycle - 1;
        minimum = weight[0];
        for (int i = 1; i < 8; i++)
          if (weight[i] < minimum) minimum = weight[i];
        for (int i = 0; i < 8; i++) weight[i] -= minimum;
        cycle++;
      end

      level = $countones(cmp_sample);
      level_seen[level]++;
      chosen = smallest(level);
      if (cycle <= length - 2) sum += longint'(length - 1 - cycle) * (level - 4);
      if (cycle == length - 1) begin
        expect_result = sum;
        expect_n256   = (length == 256);
      end
    end

    // outputs
    if (has_unknown(32'(cmp_sample), 8) || has_unknown(32'(sel), 8) ||
        has_unknown(32'(result), 18) || has_unknown(32'({done, result_n256}), 2)) begin
      unknown_errors++;
      report("unknown");
      return;
    end

    if (running) begin
      selections++;
      if (sel !== chosen) begin
        sel_errors++;
        report("sel");
      end
    end

    if (done !== (running && cycle == length - 1)) begin
      done_errors++;
      report("done");
    end

    if (running && cycle == length - 1) begin
      checked++;
      checked_n256 += (length == 256);
    end
    if (result !== 18'(expect_result) || result_n256 !== expect_n256) begin
      result_errors++;
      report("result");
    end
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus plan
  // ---------------------------------------------------------------------------
  typedef enum int {DC, WHITE, RAMP_SLOW, RAMP_FAST, SINE} shape_t;
  typedef enum int {N64, N256, TOGGLE} modes_t;

  // conversions, modes, input shape and mid-conversion resets of each section
  localparam int SECTIONS = 9;
  int     plan_count  [SECTIONS] = '{400,  40, 200,  20,     72,       200,   20,       100, 100};
  modes_t plan_modes  [SECTIONS] = '{N64, N256, N64, N256, TOGGLE,    N64,  N256,       N64, N64};
  shape_t plan_shape  [SECTIONS] = '{DC,   DC, WHITE, WHITE, DC, RAMP_SLOW, RAMP_SLOW, RAMP_FAST, SINE};
  int     plan_resets [SECTIONS] = '{2,     1,   1,   0,      0,         0,     0,         1,   0};

  int seed = SEED;
  int toggles [2][OFFSETS];            // mode edges seen, by mode of the conversion and offset

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) % 1000001) / 1000000.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  int     section;
  int     section_start;                 // conversions before the section
  int     reset_at;                      // conversion that gets the next reset
  int     reset_cycle;
  int     reset_hold;
  int     offset_target;
  bit     toggled;
  longint section_period;
  real    ramp_direction;

  initial begin
    $display("logic bench: seed %0d", SEED);
    sync = 0;
    running = 1'b0;
    conversions = 0;
    section = 0;
    section_start = 0;
    section_period = 0;
    reset_at = -1;
    reset_hold = 0;
    toggled = 1'b0;
    ramp_direction = 1.0;

    // reset for three periods, first rising edge at one period
    #(PERIOD);
    for (period = 0; section < SECTIONS; period++) begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(CHECK_AT - PERIOD / 2);
      cmp_sample = cmp;
      step();
      #(DRIVE_AT - CHECK_AT);

      if (period == 2) rst_n = 1'b1;

      // section bookkeeping at each new conversion
      if (running && cycle == 1 && conversions - section_start > plan_count[section]) begin
        section_start += plan_count[section];
        section++;
        section_period = 0;
        if (section == SECTIONS) break;
      end
      section_period++;

      // mid-conversion resets, two periods long
      if (reset_hold > 0) begin
        reset_hold--;
        if (reset_hold == 0) rst_n = 1'b1;
      end else if (running && plan_resets[section] > 0 && cycle == 1) begin
        if (reset_at < 0 &&
            (conversions - section_start) % (plan_count[section] /
                                             plan_resets[section]) == 3) begin
          reset_at    = conversions;
          reset_cycle = 2 + $unsigned($random(seed)) % (length - 2);
        end
      end
      if (running && conversions == reset_at && cycle == reset_cycle) begin
        rst_n      = 1'b0;
        reset_hold = 2;
        resets++;
        reset_at   = -1;
      end

      // mode
      case (plan_modes[section])
        N64:  mode = 1'b0;
        N256: mode = 1'b1;
        TOGGLE: if (running) begin
          // one mode edge a conversion, at offsets -4..+4 of a boundary
          if (cycle == 1) begin
            offset_target = ((conversions - section_start) / 2) % OFFSETS - 4;
            toggled = 1'b0;
          end
          if (!toggled && ((offset_target <= 0 && cycle == length + offset_target) ||
                           (offset_target > 0 && cycle == offset_target))) begin
            mode    = !mode;
            toggled = 1'b1;
            toggles[length == 256][offset_target + 4]++;
          end
        end
      endcase

      // input
      case (plan_shape[section])
        DC:        if (!running || cycle == length) vin = uniform(-BEYOND, BEYOND);
        WHITE:     vin = uniform(-BEYOND, BEYOND);
        RAMP_SLOW: vin = -BEYOND + 2.0 * BEYOND * section_period /
                         (plan_count[section] * (plan_modes[section] == N256 ? 256 : 64));
        RAMP_FAST: begin
          if (running && cycle == length) ramp_direction = -ramp_direction;
          vin = running ? ramp_direction * (-BEYOND + 2.0 * BEYOND * cycle / length) : 0.0;
        end
        SINE:      vin = BEYOND * $sin(2.0 * 3.14159265358979 * section_period / SINE_CYCLES);
      endcase

      #(PERIOD - DRIVE_AT);
    end

    // coverage
    for (int level = 0; level <= 8; level++)
      if (level_seen[level] == 0) $fatal(1, "ERROR: quantizer level %0d never seen", level);
    if (checked_n256 == 0 || checked_n256 == checked)
      $fatal(1, "ERROR: results of one mode only (%0d of %0d at N = 256)", checked_n256, checked);
    if (resets == 0) $fatal(1, "ERROR: no mid-conversion reset");
    for (int from = 0; from < 2; from++)
      for (int offset = 0; offset < OFFSETS; offset++)
        if (toggles[from][offset] == 0)
          $fatal(1, "ERROR: no mode edge at offset %0d from N = %0d", offset - 4, from ? 256 : 64);

    $display("conversions at N = 256: %0d checked, mid-conversion resets: %0d", checked_n256, resets);
    $display("selections = %0d", selections);
    $display("sel_errors = %0d", sel_errors);
    $display("done_errors = %0d", done_errors);
    $display("result_errors = %0d", result_errors);
    $display("unknown_errors = %0d", unknown_errors);
    $display("mismatches = %0d", sel_errors + done_errors + result_errors + unknown_errors);
    $display("checked = %0d", checked);
    $finish;
  end

endmodule
