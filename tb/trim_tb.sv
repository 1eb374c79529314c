// Trim sequencer and logic top

`timescale 1ns / 1ps

module trim_tb;

  `include "logic_harness.svh"

  // Average fewer pairs than the product, still more on the low capacitors
  // The sequencer's arithmetic scales each capacitor's pairs to the largest count, so 16 pairs of C5 and C6 and 8 of
  // C7 to C9 exercise it as the product's counts do, and keep each trim short.
  localparam logic [19:0] PAIRS_LOG2 = {4'd3, 4'd3, 4'd3, 4'd4, 4'd4};
  defparam dut.PAIRS_LOG2 = PAIRS_LOG2;
  localparam int START_CYCLES = 160;
  localparam int LEVELS = 8;

  function automatic int pairs_of(input int capacitor);
    return 1 << PAIRS_LOG2[4*capacitor +: 4];
  endfunction

  function automatic int first_of(input int capacitor);
    int first = 0;
    for (int j = 0; j < capacitor; j++)
      first += pairs_of(j);
    return first;
  endfunction

  localparam int MEASUREMENTS = 16 + 16 + 8 + 8 + 8;
  localparam int TRIM_CYCLES = 500 + MEASUREMENTS * 60;

  // Record the measurements of one trim
  int measurements = 0;
  int order[MEASUREMENTS];
  int taken[5];
  int diffs[MEASUREMENTS];
  int first_meas_edge = 0;
  int dvalid_in_trim = 0;

  always @(posedge dut.meas) begin
    if (measurements == 0)
      first_meas_edge = edges;
    if (measurements < MEASUREMENTS)
      order[measurements] = dut.meas_sel;
    measurements++;
  end

  // Record DTH at every decision of each pair
  // The first five decisions of a measurement are role A's and the next five role B's. A pair's level counts once,
  // and only when all ten decisions saw it.
  int decision = 0;
  int role_level[2];
  bit role_steady[2];
  int level_count[5][LEVELS];
  int unlike_pairs = 0;

  always @(posedge dut.meas)
    decision = 0;

  always @(posedge clkc) begin
    #0.1;
    if (dut.meas && !dut.meas_done && decision < 10) begin
      if (decision % 5 == 0) begin
        role_level[decision / 5] = dth;
        role_steady[decision / 5] = 1'b1;
      end else if (dth != role_level[decision / 5]) begin
        role_steady[decision / 5] = 1'b0;
      end
      decision++;
      if (decision == 10) begin
        if (role_steady[0] && role_steady[1] && role_level[0] == role_level[1])
          level_count[dut.meas_sel][role_level[0]]++;
        else
          unlike_pairs++;
      end
    end
  end

  // Hold DTH at 0 in reset, in conversion frames and with RST on
  // A clock edge moves DTH, so each cycle is read 15 ns after its rising edge, and a reset at once.
  int dth_checks = 0;
  int dth_failures = 0;

  always @(posedge clk or negedge rst_n) begin
    #15;
    if (!rst_n || !dut.meas || rst) begin
      dth_checks++;
      if (dth !== 3'd0) begin
        dth_failures++;
        if (dth_failures <= 10)
          $display("  DTH %0d at %0.1f ns with rst_n %b meas %b rst %b", dth, $realtime, rst_n, dut.meas, rst);
      end
    end
  end

  task automatic clear_levels();
    unlike_pairs = 0;
    foreach (level_count[i, k])
      level_count[i][k] = 0;
  endtask

  // Nudge the comparator threshold off the dither's grid
  // On an error grid of 1/16 cal LSB, a residue less a level of L/8 can sit on a comparator tie, where the two sides'
  // slightly different totals decide. A 1/32 cal LSB offset keeps every trial 1/32 from a tie, and both roles carry
  // it, so the eight levels still measure such an error exactly.
  task automatic nudge();
    model.offset_mv = 1.0e3 * model.cal_weight(0) * model.VREF / model.total(1'b0) / 32.0;
  endtask

  // Take each pair's difference where the sequencer takes it
  // Count a DVALID in the trim only when a measurement was already asked for at the edge that raised it. A frame
  // may still end at the edge that raises meas, one edge before sar_ctrl enters the measurement.
  bit asked;

  always @(posedge clk) begin
    asked = measurements > 0;
    if (rst_n && trim_mode && dut.meas && dut.meas_done && dut.meas_sel < 3'd5) begin
      if (taken[dut.meas_sel] < pairs_of(dut.meas_sel))
        diffs[first_of(dut.meas_sel) + taken[dut.meas_sel]] = $signed(dut.meas_diff);
      taken[dut.meas_sel]++;
    end
    #1;
    if (dvalid && asked && !trim_done && trim_mode)
      dvalid_in_trim++;
  end

  // Check each conversion frame's cal outputs against the code that TRIM_IN held at the frame's edge 0
  // The frame cycle follows PRE, which sar_ctrl raises in cycle 15 alone.
  bit          frame_check = 1'b0;
  logic [24:0] frame_code = 25'd0;
  int          cycle = 15;
  int          rule_checks = 0;
  int          rule_failures = 0;
  int          quiet_checks = 0;
  int          quiet_failures = 0;
  int          driven_samples = 0;

  always @(posedge clk) begin
    cycle = pre ? 0 : cycle + 1;
    if (cycle == 0)
      frame_code = trim_in;
    if (rst_n && frame_check) begin
      #15;
      if (cycle == 15 || cycle <= 3) begin
        quiet_checks++;
        if (calp != 20'd0 || caln != 20'd0) begin
          quiet_failures++;
          if (quiet_failures <= 10)
            $display("  cal output high in cycle %0d at %0.1f ns: calp %h caln %h", cycle, $realtime, calp, caln);
        end
      end
      for (int j = 0; j < 5; j++) begin
        logic [3:0] expected_p, expected_n;
        expected_p = (dp[6 + j] && !frame_code[5*j + 4]) ? frame_code[5*j +: 4] : 4'd0;
        expected_n = (dp[6 + j] && frame_code[5*j + 4]) ? frame_code[5*j +: 4] : 4'd0;
        rule_checks++;
        if (calp[4*j +: 4] != expected_p || caln[4*j +: 4] != expected_n) begin
          rule_failures++;
          if (rule_failures <= 10)
            $display("  C%0d cal drive at %0.1f ns in cycle %0d: calp %h caln %h against code %b", 5 + j, $realtime,
                     cycle, calp[4*j +: 4], caln[4*j +: 4], frame_code[5*j +: 5]);
        end
      end
      if (calp != 20'd0 || caln != 20'd0)
        driven_samples++;
    end
  end

  task automatic clear_frame_counts();
    rule_checks = 0;
    rule_failures = 0;
    quiet_checks = 0;
    quiet_failures = 0;
    driven_samples = 0;
  endtask

  task automatic report_frames(input int min_quiet, input int min_driven);
    $display("  %0d drive checks, %0d with an array driven, %0d checks from edge 15 to edge 3", rule_checks,
             driven_samples, quiet_checks);
    check(rule_failures == 0, $sformatf("%0d of %0d drive checks failed", rule_failures, rule_checks));
    check(quiet_failures == 0, $sformatf("%0d of %0d checks found a cal output high before the MSB trial",
                                         quiet_failures, quiet_checks));
    check(quiet_checks >= min_quiet, $sformatf("only %0d checks from edge 15 to edge 3", quiet_checks));
    check(driven_samples >= min_driven, $sformatf("cal arrays driven in only %0d samples", driven_samples));
  endtask

  // Array settings
  function automatic real main_weight(input int k);
    return (k == 0) ? 1.0 : real'(1 << (k - 1));
  endfunction

  task automatic clear_model();
    for (int k = 0; k <= 10; k++) begin
      model.error_p[k] = 0.0;
      model.error_n[k] = 0.0;
    end
    model.offset_mv = 0.0;
  endtask

  // Walk computed from the array's errors
  // Each capacitor's error in cal LSB is its lower group, with the codes found below, less its own weight. The
  // code rounds the error plus the remainders carried from below, half away from zero, and clamps at 15.
  int  reference[5];
  int  uncarried[5];
  real exact[5];
  int  found[5];

  function automatic int round_away(input real value);
    int magnitude = $rtoi((value < 0.0 ? -value : value) + 0.5);
    return (value < 0.0) ? -magnitude : magnitude;
  endfunction

  function automatic int clamp(input int code);
    return (code > 15) ? 15 : (code < -15) ? -15 : code;
  endfunction

  function automatic real exact_error(input int select, input bit carried_walk);
    int  own = 6 + select;
    real own_sum = 2.0 * main_weight(own) + model.error_p[own] + model.error_n[own];
    real lower_sum = 0.0;
    for (int k = 0; k < own; k++)
      lower_sum += 2.0 * main_weight(k) + model.error_p[k] + model.error_n[k];
    for (int j = 0; j < select; j++)
      lower_sum += 0.5 * real'(carried_walk ? reference[j] : uncarried[j]);
    return -2.0 * (own_sum - lower_sum);
  endfunction

  task automatic reference_walk();
    real carried = 0.0;
    real wanted;
    for (int i = 0; i < 5; i++) begin
      exact[i] = exact_error(i, 1'b1);
      wanted = exact[i] + carried;
      reference[i] = clamp(round_away(wanted));
      carried += wanted - real'(reference[i]);
    end
    for (int i = 0; i < 5; i++)
      uncarried[i] = clamp(round_away(exact_error(i, 1'b0)));
  endtask

  // Run one trim from a rising TRIM_MODE to TRIM_DONE
  int trim_cycles = 0;
  bit trim_finished = 1'b0;
  bit trim_cleared = 1'b0;

  task automatic start_trim();
    trim_mode = 1'b0;
    repeat (4) @(negedge clk);
    measurements = 0;
    dvalid_in_trim = 0;
    foreach (taken[i])
      taken[i] = 0;
    clear_levels();
    trim_mode = 1'b1;
    repeat (4) @(negedge clk);
    trim_cleared = !trim_done && trim_out == 25'd0;
  endtask

  task automatic finish_trim();
    trim_cycles = 0;
    while (!trim_done && trim_cycles < TRIM_CYCLES) begin
      @(negedge clk);
      trim_cycles++;
    end
    trim_finished = trim_done;
    foreach (found[i])
      found[i] = trim_value(trim_out[5*i +: 5]);
  endtask

  task automatic run_trim();
    start_trim();
    finish_trim();
  endtask

  function automatic int capacitor_of(input int measurement);
    for (int j = 4; j >= 0; j--)
      if (measurement >= first_of(j)) return j;
    return 0;
  endfunction

  // Check a finished trim against the walk
  // exact_measure asks that every capacitor's averaged difference equals its computed error, which holds for errors
  // on the dither's grid within the engine's range. Every pair must show one level in both roles, and each
  // capacitor every level equally often.
  task automatic check_trim(input int tolerance, input bit exact_measure);
    reference_walk();
    check(trim_cleared, "TRIM_OUT or TRIM_DONE not cleared by the rising TRIM_MODE");
    check(trim_finished, $sformatf("no TRIM_DONE within %0d cycles", TRIM_CYCLES));
    check(measurements == MEASUREMENTS, $sformatf("%0d measurements, expected %0d", measurements, MEASUREMENTS));
    check(dvalid_in_trim == 0, $sformatf("%0d DVALID pulses during the trim", dvalid_in_trim));
    for (int m = 0; m < MEASUREMENTS && m < measurements; m++)
      check(order[m] == capacitor_of(m), $sformatf("measurement %0d was of C%0d, expected C%0d", m, 5 + order[m],
                                                   5 + capacitor_of(m)));
    check(unlike_pairs == 0, $sformatf("%0d pairs without one level in both roles", unlike_pairs));
    $display("  trim done after %0d cycles, codes C5 to C9 %0d %0d %0d %0d %0d", trim_cycles, found[0], found[1],
             found[2], found[3], found[4]);
    for (int i = 0; i < 5; i++) begin
      int  sum = 0;
      real measured;
      string list = "";
      string levels = "";
      for (int p = 0; p < pairs_of(i) && p < taken[i]; p++) begin
        sum += diffs[first_of(i) + p];
        list = {list, $sformatf(" %0d", diffs[first_of(i) + p])};
      end
      for (int k = 0; k < LEVELS; k++) begin
        levels = {levels, $sformatf(" %0d", level_count[i][k])};
        check(level_count[i][k] == pairs_of(i) / LEVELS, $sformatf("C%0d took level %0d in %0d of %0d pairs", 5 + i,
                                                                   k, level_count[i][k], pairs_of(i)));
      end
      measured = real'(sum) / real'(2 * pairs_of(i));
      $display("  C%0d: differences%s; pairs a level%s; measured %+7.3f, computed %+7.3f, code %3d, walk %3d, without carry %3d",
               5 + i, list, levels, measured, exact[i], found[i], reference[i], uncarried[i]);
      check(taken[i] == pairs_of(i), $sformatf("C%0d took %0d pairs", 5 + i, taken[i]));
      if (exact_measure)
        check(measured == exact[i], $sformatf("C%0d measured %f, computed %f", 5 + i, measured, exact[i]));
      check(found[i] - reference[i] <= tolerance && reference[i] - found[i] <= tolerance,
            $sformatf("C%0d code %0d, walk %0d", 5 + i, found[i], reference[i]));
    end
    check(trim_out[4:0] != 5'b10000 && trim_out[9:5] != 5'b10000 && trim_out[14:10] != 5'b10000 &&
          trim_out[19:15] != 5'b10000 && trim_out[24:20] != 5'b10000, "negative zero code");
  endtask

  // Wait for a negedge inside a given conversion cycle
  task automatic wait_cycle(input int wanted);
    int bound = 0;
    do begin
      @(negedge clk);
      bound++;
    end while (cycle != wanted && bound < 40);
  endtask

  task automatic convert_checked(input int target, input string label);
    int  code;
    bit  seen;
    convert(code_centre(target), code, seen);
    check(seen, $sformatf("no DVALID %s", label));
    check(code == target, $sformatf("code %0d %s, expected %0d", code, label, target));
  endtask

  // Small errors on the dither's grid, which leave every conversion within 0.4 LSB of its ideal
  task automatic small_errors();
    clear_model();
    nudge();
    model.error_n[6] = 0.25;
    model.error_p[8] = -0.1875;
    model.error_p[10] = -0.375;
  endtask

  logic [24:0] held_out;
  int          edge_mark;
  int          code;
  bit          seen;
  logic [24:0] code_a = {5'b0_1101, 5'b1_1011, 5'b0_0111, 5'b1_1010, 5'b0_0011};
  logic [24:0] code_b = {5'b1_1111, 5'b0_1001, 5'b1_0110, 5'b0_1111, 5'b1_0001};
  int          dvalid_count;
  int          change_cycles[8] = '{8, 10, 14, 15, 0, 1, 3, 5};

  initial begin
    $display("trim bench");
    apply_input(0.0);
    clear_model();
    trim_mode = 1'b0;
    trim_in = code_a;
    reset_dut();

    // Register TRIM_IN at each frame's edge 0
    // A change in cycles 1 to 15 waits for the next frame, and every cal output stays low from edge 15 to edge 3.
    begin_case("trim_in_at_frame_start");
    clear_frame_counts();
    frame_check = 1'b1;
    for (int n = 0; n < 6; n++) begin
      convert((n % 2) ? -0.93 + 0.01 * n : 0.97 - 0.01 * n, code, seen);
      check(seen, "no DVALID");
    end
    foreach (change_cycles[n]) begin
      apply_input((n % 2) ? -0.95 : 0.96);
      wait_cycle(change_cycles[n]);
      trim_in = (n % 2) ? code_a : code_b;
      $display("  TRIM_IN changed in cycle %0d", change_cycles[n]);
      repeat (40) @(negedge clk);
    end
    frame_check = 1'b0;
    report_frames(14 * 5, 40);
    end_case();

    // Wait for VCM before the first role
    // With TRIM_MODE high through reset, the sequencer raises meas at edge START_CYCLES + 1 and sar_ctrl enters
    // role A's preset one edge later. Conversions run meanwhile.
    begin_case("start_waits_for_vcm");
    trim_in = 25'd0;
    measurements = 0;
    dvalid_count = 0;
    foreach (taken[i])
      taken[i] = 0;
    trim_mode = 1'b1;
    reset_dut();
    while (edges < START_CYCLES + 8) begin
      @(negedge clk);
      if (dvalid) dvalid_count++;
    end
    $display("  first meas at edge %0d, %0d data words before it", first_meas_edge, dvalid_count);
    check(measurements > 0 && first_meas_edge == START_CYCLES + 1,
          $sformatf("first meas at edge %0d, expected %0d", first_meas_edge, START_CYCLES + 1));
    check(dvalid_count == START_CYCLES / 16, $sformatf("%0d data words while waiting", dvalid_count));
    trim_mode = 1'b0;
    reset_dut();
    measurements = 0;
    repeat (40) @(negedge clk);
    trim_mode = 1'b1;
    while (edges < START_CYCLES + 8)
      @(negedge clk);
    $display("  TRIM_MODE raised at edge 40, first meas at edge %0d", first_meas_edge);
    check(measurements > 0 && first_meas_edge == START_CYCLES + 1,
          $sformatf("first meas at edge %0d, expected %0d", first_meas_edge, START_CYCLES + 1));
    trim_mode = 1'b0;
    repeat (40) @(negedge clk);
    end_case();

    // Trim the ideal die
    // Every residue sits on the threshold, so level 0 meets a tie in both roles, and the codes stay at 0.
    begin_case("ideal_die");
    clear_model();
    run_trim();
    check_trim(0, 1'b0);
    check(found[0] == 0 && found[1] == 0 && found[2] == 0 && found[3] == 0 && found[4] == 0,
          $sformatf("codes %0d %0d %0d %0d %0d on the ideal die", found[0], found[1], found[2], found[3], found[4]));
    end_case();

    // Trim with an offset alone
    begin_case("offset_alone");
    clear_model();
    model.offset_mv = 1.5;
    run_trim();
    check_trim(0, 1'b1);
    end_case();

    // Trim a C9 error alone
    // 1.25 units heavy on P is -2.5 cal LSB, which rounds away from zero.
    begin_case("c9_error_alone");
    clear_model();
    nudge();
    model.error_p[10] = 1.25;
    run_trim();
    check_trim(0, 1'b1);
    end_case();

    // Trim C5 one unit heavy on its N side
    begin_case("c5_n_heavy");
    clear_model();
    nudge();
    model.error_n[6] = 1.0;
    run_trim();
    check_trim(0, 1'b1);
    end_case();

    // Trim fractional errors whose remainders carry upward
    // The first leaves C5 with -0.375 cal LSB, which must not come back on C8 and C9. The second gives other codes
    // with the carry than without it.
    begin_case("fractional_errors_carried");
    clear_model();
    nudge();
    model.error_p[6] = -0.3125;
    run_trim();
    check_trim(0, 1'b1);
    clear_model();
    nudge();
    model.error_p[6] = -0.1875;
    model.error_p[7] = -0.125;
    model.error_p[8] = -0.25;
    model.error_p[9] = 0.1875;
    run_trim();
    check_trim(0, 1'b1);
    check(uncarried[0] != reference[0] || uncarried[1] != reference[1] || uncarried[2] != reference[2] ||
          uncarried[3] != reference[3] || uncarried[4] != reference[4], "the walk gives the same codes without carry");
    begin
      bit varied;
      varied = 1'b0;
      for (int i = 0; i < 5; i++)
        for (int p = 1; p < pairs_of(i); p++)
          if (diffs[first_of(i) + p] != diffs[first_of(i)]) varied = 1'b1;
      check(varied, "every pair of every capacitor gave the same difference");
    end
    end_case();

    // Trim errors over the whole array
    begin_case("mixed_errors");
    clear_model();
    nudge();
    model.error_p[6] = 0.4375;  model.error_n[6] = -0.6875;
    model.error_p[7] = -0.875;  model.error_n[7] = -0.5;
    model.error_p[8] = 1.0625;  model.error_n[8] = -0.1875;
    model.error_p[9] = 0.3125;  model.error_n[9] = 1.375;
    model.error_p[10] = -1.625; model.error_n[10] = 0.875;
    model.error_p[3] = 0.1875;  model.error_n[1] = -0.3125;
    run_trim();
    check_trim(0, 1'b1);
    end_case();

    // Clamp an error beyond the range
    // 9 units on C9 is 18 cal LSB. The engine's roles clip, and the code stops at 15 of either sign.
    begin_case("clamp_at_15");
    clear_model();
    nudge();
    model.error_p[10] = -9.0;
    run_trim();
    check_trim(0, 1'b0);
    check(found[4] == 15, $sformatf("C9 code %0d, expected 15", found[4]));
    model.error_p[10] = 9.0;
    run_trim();
    check_trim(0, 1'b0);
    check(found[4] == -15, $sformatf("C9 code %0d, expected -15", found[4]));

    // Carry what a clamped code leaves
    // C7 leaves 0.375 cal LSB, which lifts C8's 15.125 to 15.5. Its code clamps at 15 and leaves 0.5 for C9. Equal
    // errors on both sides keep the two totals alike, so the measured errors stay on the dither's grid.
    clear_model();
    nudge();
    model.error_p[8] = -0.09375; model.error_n[8] = -0.09375;
    model.error_p[9] = -3.875;   model.error_n[9] = -3.875;
    run_trim();
    check_trim(0, 1'b1);
    check(found[3] == 15, $sformatf("C8 code %0d, expected 15", found[3]));
    end_case();

    // Hold the results and convert with TRIM_IN after a trim
    begin_case("hold_after_trim");
    small_errors();
    run_trim();
    check_trim(0, 1'b1);
    held_out = trim_out;
    check(held_out != 25'd0, "the trim found no code");
    trim_in = 25'd0;
    clear_frame_counts();
    frame_check = 1'b1;
    for (int n = 0; n < 8; n++)
      convert_checked(100 + 111 * n, "with TRIM_MODE high after the trim");
    trim_in = held_out;
    for (int n = 0; n < 8; n++)
      convert_checked(1000 - 123 * n, "with the found codes on TRIM_IN");
    check(trim_done && trim_out == held_out, "results changed while TRIM_MODE stayed high");
    trim_mode = 1'b0;
    for (int n = 0; n < 4; n++)
      convert_checked(512 + 37 * n, "after TRIM_MODE fell");
    frame_check = 1'b0;
    report_frames(20 * 5, 20);
    check(trim_done && trim_out == held_out, "results changed after TRIM_MODE fell");
    end_case();

    // Clear the results on a rising TRIM_MODE and trim again from C5
    begin_case("rise_clears_and_restarts");
    start_trim();
    check(trim_cleared, "TRIM_OUT or TRIM_DONE not cleared within four cycles of the rise");
    finish_trim();
    check_trim(0, 1'b1);
    check(trim_out == held_out, $sformatf("second trim gave %h, first %h", trim_out, held_out));
    end_case();

    // Abort a trim while C7 is measured
    // The first data word comes 17 edges after meas falls: sar_ctrl enters cycle 15 one edge later and then runs a
    // whole frame.
    begin_case("fall_aborts_trim");
    small_errors();
    start_trim();
    begin
      int bound;
      bound = 0;
      while (!(dut.meas && dut.meas_sel == 3'd2) && bound < TRIM_CYCLES) begin
        @(negedge clk);
        bound++;
      end
      check(dut.meas && dut.meas_sel == 3'd2, "C7 never measured");
    end
    repeat (20) @(negedge clk);
    apply_input(code_centre(321));
    trim_mode = 1'b0;
    begin
      int bound;
      bound = 0;
      while (dut.meas && bound < 8) begin
        @(negedge clk);
        bound++;
      end
      edge_mark = edges;
      check(!dut.meas, "meas stayed high after TRIM_MODE fell");
      $display("  meas fell %0d cycles after TRIM_MODE", bound);
    end
    model.offset_mv = 0.0;
    wait_dvalid(seen);
    check(seen, "no DVALID after the abort");
    check(edges - edge_mark == 17, $sformatf("first DVALID %0d edges after meas fell", edges - edge_mark));
    check(data == 10'd321, $sformatf("first code %0d after the abort, expected 321", data));
    $display("  first code %0d, %0d edges after meas fell", data, edges - edge_mark);
    repeat (100) begin
      @(negedge clk);
      check(!trim_done && trim_out == 25'd0, "TRIM_OUT or TRIM_DONE set after the abort");
    end
    convert_checked(654, "after the abort");
    run_trim();
    check_trim(0, 1'b1);
    end_case();

    // Reset in the middle of a conversion
    // Every output clears at once, before the next clock edge. The first edge after the release starts a cycle 15,
    // and the first data word ends the whole frame after it at edge 17.
    begin_case("reset_mid_conversion");
    trim_mode = 1'b0;
    clear_model();
    convert_checked(700, "before the reset");
    check(trim_done && trim_out != 25'd0 && data != 10'd0, "nothing to clear before the reset");
    wait_cycle(8);
    #3;
    rst_n = 1'b0;
    #1;
    check(data == 10'd0 && !dvalid && trim_out == 25'd0 && !trim_done,
          $sformatf("after reset data %0d dvalid %b trim_out %h trim_done %b", data, dvalid, trim_out, trim_done));
    check(smp == 1'b0 && rst == 1'b0 && hold == 1'b0 && pre == 1'b0 && dp == 11'd0 && calp == 20'd0 &&
          caln == 20'd0 && dth == 3'd0, "control outputs not at their reset levels");
    repeat (3) @(posedge clk);
    @(negedge clk);
    edges = 0;
    rst_n = 1'b1;
    apply_input(code_centre(222));
    wait_dvalid(seen);
    check(seen && edges == 17, $sformatf("first DVALID at edge %0d after the reset", edges));
    check(data == 10'd222, $sformatf("first code %0d after the reset, expected 222", data));
    check(!trim_done && trim_out == 25'd0, "trim results back after the reset");
    $display("  first code %0d at edge %0d after the reset", data, edges);

    // Reset in the middle of a trim, which restarts after the wait while TRIM_MODE stays high
    small_errors();
    start_trim();
    repeat (400) @(negedge clk);
    check(measurements > 0 && !trim_done, "no trim in progress before the second reset");
    #3;
    rst_n = 1'b0;
    #1;
    check(data == 10'd0 && !dvalid && trim_out == 25'd0 && !trim_done && !dut.meas && dth == 3'd0,
          "trim state left after reset");
    repeat (3) @(posedge clk);
    @(negedge clk);
    edges = 0;
    measurements = 0;
    foreach (taken[i])
      taken[i] = 0;
    clear_levels();
    rst_n = 1'b1;
    finish_trim();
    check(first_meas_edge == START_CYCLES + 1, $sformatf("trim after the reset began at edge %0d", first_meas_edge));
    check_trim(0, 1'b1);
    end_case();

    // Check DTH over the whole bench
    begin_case("dth_low_outside_search");
    $display("  %0d cycles in reset, in conversion frames or with RST on, DTH high in %0d", dth_checks, dth_failures);
    check(dth_checks > 10000, $sformatf("only %0d cycles checked", dth_checks));
    check(dth_failures == 0, $sformatf("DTH high in %0d of %0d cycles", dth_failures, dth_checks));
    end_case();

    $display("bench done: %0d failures", total_failures);
    $finish;
  end

endmodule
