// Trim sequencer

module trim_seq #(
    // Role pairs of C9 to C5, as powers of two
    // C5's measuring error reaches C9's code eightfold and C6's fourfold, so they average 64 pairs, C7 32, and C8
    // and C9 16, each a multiple of the eight dither levels. On the model's 100 seeds these counts kept C9 within one
    // cal LSB of the computed code from no comparator noise to twice the model's. Half the counts missed on 3 seeds
    // at twice the noise.
    parameter logic [19:0] PAIRS_LOG2   = {4'd4, 4'd4, 4'd5, 4'd6, 4'd6},
    parameter int          START_CYCLES = 160
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trim_mode,
    input  logic        meas_done,
    input  logic [5:0]  meas_diff,
    output logic        meas,
    output logic [2:0]  meas_sel,
    output logic [2:0]  meas_dither,
    output logic [24:0] cal_code,
    output logic [24:0] trim_out,
    output logic        trim_done,
    output logic        trimming
);

  // Fixed-point scale
  // Sums count half steps of the capacitor with the most pairs, so one cal LSB is 2 * MOST counts, and a pair of a
  // capacitor with fewer pairs is scaled up to that count. They hold 64 cal LSB with the sign, since a pair gives at
  // most 15.5 and the carried remainders stay within 7.5 even when every code clamps.
  function automatic int most_log2();
    int most = 0;
    for (int j = 0; j < 5; j++)
      if (int'(PAIRS_LOG2[4*j +: 4]) > most) most = int'(PAIRS_LOG2[4*j +: 4]);
    return most;
  endfunction

  localparam int MOST_LOG2   = most_log2();
  localparam int MOST        = 1 << MOST_LOG2;
  localparam int STEPS       = 2 * MOST;
  localparam int WIDTH       = MOST_LOG2 + 8;
  localparam int PAIR_WIDTH  = (MOST_LOG2 > 0) ? MOST_LOG2 : 1;
  localparam int START_WIDTH = $clog2(START_CYCLES + 2);

  // Mode synchroniser
  // The tester drives TRIM_MODE without regard to CLK, so it passes two flops before the sequencer uses it.
  logic mode_meta, mode, mode_last;

  // Sequencer state
  logic                    running;
  logic [START_WIDTH-1:0]  elapsed;
  logic [PAIR_WIDTH-1:0]   pair;
  logic signed [WIDTH-1:0] sum;
  logic signed [WIDTH-1:0] carried;

  // Rounding helpers
  logic [3:0]              pairs_log2;
  logic signed [WIDTH-1:0] scaled;
  logic signed [WIDTH-1:0] wanted;
  logic [WIDTH-1:0]        wanted_magnitude;
  logic [3:0]              code_magnitude;
  logic                    code_negative;
  logic signed [WIDTH-1:0] remainder;
  logic [24:0]             found;
  logic                    ready, rising, last_pair;

  assign trimming  = mode;
  assign ready     = (elapsed == START_WIDTH'(START_CYCLES));
  assign rising    = mode && !mode_last;

  // Pick the pair count and the dither level of the current pair
  // The level steps through all eight values in each run of eight pairs, and sar_ctrl applies it in both roles.
  always_comb begin
    pairs_log2 = 4'd0;
    for (int j = 0; j < 5; j++)
      if (3'(j) == meas_sel)
        pairs_log2 = PAIRS_LOG2[4*j +: 4];
    last_pair   = (32'(pair) == (32'd1 << pairs_log2) - 32'd1);
    meas_dither = 3'(pair);
  end

  // Round the wanted code of the current capacitor
  // wanted is the measured error, the last pair included, plus the remainders carried from below. It rounds half
  // away from zero and clamps to 15 steps, and the remainder keeps whatever the code leaves, the clamp included.
  always_comb begin
    scaled           = WIDTH'($signed(meas_diff)) <<< (4'(MOST_LOG2) - pairs_log2);
    wanted           = carried + sum + scaled;
    wanted_magnitude = wanted[WIDTH-1] ? WIDTH'(-wanted) : WIDTH'(wanted);
    code_magnitude   = 4'd0;
    for (int k = 1; k <= 15; k++)
      if (32'(wanted_magnitude) + MOST >= k * STEPS)
        code_magnitude = 4'(k);
    code_negative = wanted[WIDTH-1] && (code_magnitude != 4'd0);
    remainder     = code_negative ? wanted + WIDTH'(32'(code_magnitude) * STEPS)
                                  : wanted - WIDTH'(32'(code_magnitude) * STEPS);

    // Place the code beside those found below
    found = cal_code;
    for (int j = 0; j < 5; j++)
      if (3'(j) == meas_sel)
        found[5*j +: 5] = {code_negative, code_magnitude};
  end

  // Step the sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_meta <= 1'b0;
      mode      <= 1'b0;
      mode_last <= 1'b0;
      running   <= 1'b0;
      elapsed   <= '0;
      pair      <= '0;
      sum       <= '0;
      carried   <= '0;
      meas      <= 1'b0;
      meas_sel  <= 3'd0;
      cal_code  <= 25'd0;
      trim_out  <= 25'd0;
      trim_done <= 1'b0;
    end else begin
      mode_meta <= trim_mode;
      mode      <= mode_meta;
      mode_last <= mode;

      // Count the start-up wait once from reset
      if (!ready)
        elapsed <= elapsed + 1'b1;

      if (rising) begin
        // Clear the results and restart from C5
        running   <= 1'b1;
        meas      <= 1'b0;
        meas_sel  <= 3'd0;
        pair      <= '0;
        sum       <= '0;
        carried   <= '0;
        cal_code  <= 25'd0;
        trim_out  <= 25'd0;
        trim_done <= 1'b0;
      end else if (!mode) begin
        // Abort a trim in progress
        running  <= 1'b0;
        meas     <= 1'b0;
        cal_code <= 25'd0;
      end else if (running && !meas) begin
        // Start the next pair once VCM has settled
        // meas has been low for at least one cycle here, which sar_ctrl needs to start a new measurement.
        meas <= ready;
      end else if (running && meas_done) begin
        // Take the pair's difference and end the measurement
        meas <= 1'b0;
        if (!last_pair) begin
          pair <= pair + 1'b1;
          sum  <= sum + scaled;
        end else begin
          // Keep the code and carry its remainder upward
          // The carry is the sum of every remainder left below. The lower group falls short by exactly that sum, so
          // adding it sets each target to its binary multiple of the bottom group.
          pair     <= '0;
          sum      <= '0;
          carried  <= carried + remainder;
          cal_code <= found;
          if (meas_sel == 3'd4) begin
            running   <= 1'b0;
            trim_out  <= found;
            trim_done <= 1'b1;
          end else begin
            meas_sel <= meas_sel + 3'd1;
          end
        end
      end
    end
  end

endmodule
