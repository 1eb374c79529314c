// Logic bench around the real-number model

`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD = 62.5;
  localparam real VREF = 1.0;
  localparam real COMMON_MODE = 0.5;
  localparam real CAL_STEP = 0.243;
  localparam real CAL_SAMPLE = 1.0;
  localparam real ARRAY_CX = 2.2e-12;
  localparam real COMP_CIN = 0.057e-12;
  localparam int  START_CYCLES = 160;
  localparam int  FRAME_BOUND = 48;
  localparam int  TRIM_BOUND = 16000;
  localparam int  WATCHDOG_CYCLES = 400000;

  // Pair counts of C9 to C5 that the logic takes by default, as powers of two
  localparam logic [19:0] PAIRS_LOG2 = {4'd4, 4'd4, 4'd5, 4'd6, 4'd6};
  localparam int  MEASUREMENTS = 16 + 16 + 32 + 64 + 64;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        trim_mode = 1'b0;
  logic [24:0] trim_in = 25'd0;
  logic        dout;
  logic        smp, rst, hold, pre, clkc;
  logic [10:0] dp, dn;
  logic [19:0] calp, caln;
  logic [19:0] selp, seln;
  logic [2:0]  dth;
  logic [9:0]  data;
  logic        dvalid;
  logic [24:0] trim_out;
  logic        trim_done;
  real         vinp = COMMON_MODE;
  real         vinn = COMMON_MODE;

  huscal_logic #(
      .START_CYCLES (START_CYCLES)
  ) control (.*);

  huscal_model core (
      .smp  (smp),
      .rst  (rst),
      .hold (hold),
      .pre  (pre),
      .clkc (clkc),
      .dp   (dp),
      .dn   (dn),
      .calp (calp),
      .caln (caln),
      .selp (selp),
      .seln (seln),
      .dth  (dth),
      .vinp (vinp),
      .vinn (vinn),
      .dout (dout)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Case bookkeeping
  int    cycles = 0;
  int    cases = 0;
  int    failed_cases = 0;
  int    case_failures = 0;
  int    case_start = 0;
  string case_name = "";
  string first_reason = "";

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    first_reason = "";
    case_start = cycles;
    $display("running %s at cycle %0d", name, cycles);
  endtask

  task automatic check(input bit condition, input string reason);
    if (!condition) begin
      if (case_failures == 0)
        first_reason = reason;
      case_failures++;
      $display("  miss in %s at cycle %0d: %s", case_name, cycles, reason);
    end
  endtask

  task automatic end_case();
    cases++;
    $display("  %s took %0d clock cycles", case_name, cycles - case_start);
    if (case_failures == 0) begin
      $display("case %s: pass", case_name);
    end else begin
      failed_cases++;
      if (case_failures == 1)
        $display("case %s: fail (%s)", case_name, first_reason);
      else
        $display("case %s: fail (%s, and %0d more)", case_name, first_reason, case_failures - 1);
    end
  endtask

  // Count cycles and stop a run that hangs
  // Every wait below has its own bound and fails its case, so the watchdog only catches a bench that lost its way.
  always @(posedge clk) begin
    cycles++;
    if (cycles >= WATCHDOG_CYCLES) begin
      if (case_name == "")
        case_name = "watchdog";
      $display("case %s: fail (stopped by the watchdog)", case_name);
      $display("watchdog: stopped after %0d clock cycles", cycles);
      $fatal(1, "watchdog");
    end
  end

  // Frame position and shape
  // cycle follows PRE with RST, which sar_ctrl raises together in cycle 15 alone. SMP, RST, HOLD and PRE all low
  // is the reset state, which the first edge leaves for a cycle 15. shape holds {SMP, RST, HOLD, PRE} as each of the last 16
  // cycles left them, read at the rising edge before the logic moves.
  int         cycle = 15;
  logic [3:0] shape[0:15];

  initial
    foreach (shape[i]) shape[i] = 4'd0;

  always @(posedge clk) begin
    cycle = (pre && rst) ? 0 : ({smp, rst, hold, pre} === 4'b0000) ? 15 : cycle + 1;
    for (int i = 15; i > 0; i--)
      shape[i] = shape[i - 1];
    shape[0] = {smp, rst, hold, pre};
  end

  // Tell whether the DVALID now high ends a whole conversion frame
  // A whole frame is PRE in cycle 15, SMP with RST in cycles 0 to 2, SMP alone in 3 and HOLD in 4 to 14.
  function automatic bit whole_frame();
    logic [3:0] wanted;
    int         step;
    if (!dvalid || !pre) return 1'b0;
    for (int i = 0; i < 15; i++) begin
      step = 14 - i;
      wanted = (step <= 2) ? 4'b1100 : (step == 3) ? 4'b1000 : 4'b0010;
      if (shape[i] !== wanted) return 1'b0;
    end
    return shape[15][0] === 1'b1;
  endfunction

  // Check that every frame starts from a whole cycle 15
  // Outputs move only at a rising edge or at RST_N, so a cycle is read at its falling edge and again at the rising
  // edge that ends it, before the logic moves. bad_rises counts the SMP rises that follow any other cycle.
  int   smp_rises = 0;
  int   bad_rises = 0;
  bit   idle_middle = 1'b0;
  bit   idle_cycle = 1'b0;
  logic smp_before = 1'b0;

  function automatic bit idle_state();
    return pre === 1'b1 && rst === 1'b1 && smp === 1'b0 && hold === 1'b0 && dp === 11'd0 && calp === 20'd0
           && caln === 20'd0;
  endfunction

  always @(posedge clk)
    idle_cycle = idle_middle && idle_state();

  always @(negedge clk) begin
    idle_middle = idle_state();
    if (smp === 1'b1 && smp_before !== 1'b1) begin
      smp_rises++;
      if (!idle_cycle) begin
        bad_rises++;
        $display("  SMP rose at cycle %0d without a whole cycle 15 before it", cycles);
      end
    end
    smp_before = smp;
  end

  // Record what the engine measures
  int measurements = 0;
  int order[0:MEASUREMENTS-1];

  always @(posedge control.meas) begin
    if (measurements < MEASUREMENTS)
      order[measurements] = control.meas_sel;
    measurements++;
  end

  // Die settings
  // Errors are in main units (one LSB) on each side. noise and offset are in volts at the comparator.
  real error_p[0:10];
  real error_n[0:10];
  real die_offset;
  real die_noise;
  bit  die_warm;
  int  die_seed;

  task automatic ideal_die();
    foreach (error_p[k]) begin
      error_p[k] = 0.0;
      error_n[k] = 0.0;
    end
    die_offset = 0.0;
    die_noise = 0.0;
    die_warm = 1'b0;
    die_seed = 1;
  endtask

  // Die with offset, noise and kT/C
  task automatic measured_die(input int seed);
    ideal_die();
    die_offset = 1.0e-3;
    die_noise = 0.1e-3;
    die_warm = 1'b1;
    die_seed = seed;
  endtask

  function automatic real main_weight(input bit side_n, input int k);
    real units = (k == 0) ? 1.0 : real'(1 << (k - 1));
    return (units + (side_n ? error_n[k] : error_p[k])) / 1024.0;
  endfunction

  function automatic real cal_weight(input int bit_index);
    return 2.0 * CAL_STEP * real'(1 << (bit_index % 4)) / 1024.0;
  endfunction

  function automatic real dither_weight(input int bit_index);
    return cal_weight(0) * real'(1 << bit_index) / 8.0;
  endfunction

  // Write the die's parameter file, load it and reset the logic
  // The model restarts its plates and its noise draws on load, so the logic is held in reset across it.
  task automatic load_die(input string name);
    string path;
    int    file;
    path = {name, ".params"};
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    // Keep a cold die a nanokelvin above absolute zero
    // The model refuses 0 K, and kT/C stays below 0.1 nV there.
    $fdisplay(file, "vref %.17g", VREF);
    $fdisplay(file, "temp %.17g", die_warm ? 27.0 : -273.149999999);
    $fdisplay(file, "vcm 0.72");
    $fdisplay(file, "array_cx %.17g", ARRAY_CX);
    $fdisplay(file, "comp_cin %.17g", COMP_CIN);
    $fdisplay(file, "comp_offset %.17g", die_offset);
    $fdisplay(file, "comp_noise %.17g", die_noise);
    $fdisplay(file, "comp_delay 2.6e-9");
    $fdisplay(file, "comp_charge_step 0.2");
    $fdisplay(file, "drive_tau 1e-9");
    $fdisplay(file, "track_tau 3.6e-9");
    $fdisplay(file, "seed %0d", die_seed);
    for (int k = 0; k <= 10; k++) begin
      $fdisplay(file, "array_main_p[%0d] %.17g", k, main_weight(1'b0, k));
      $fdisplay(file, "array_main_n[%0d] %.17g", k, main_weight(1'b1, k));
    end
    for (int b = 0; b < 20; b++) begin
      $fdisplay(file, "array_cal_p[%0d] %.17g", b, cal_weight(b));
      $fdisplay(file, "array_cal_n[%0d] %.17g", b, cal_weight(b));
    end
    for (int b = 0; b < 20; b++) begin
      $fdisplay(file, "cal_sample_p[%0d] %.17g", b, CAL_SAMPLE);
      $fdisplay(file, "cal_sample_n[%0d] %.17g", b, CAL_SAMPLE);
    end
    for (int point = 0; point < 5; point++)
      $fdisplay(file, "comp_charge[%0d] 0.0", point);
    for (int b = 0; b < 3; b++)
      $fdisplay(file, "array_dith[%0d] %.17g", b, dither_weight(b));
    $fclose(file);

    trim_mode = 1'b0;
    rst_n = 1'b0;
    core.load(path);
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Inputs and conversions

  task automatic apply_input(input real differential);
    vinp = COMMON_MODE + differential / 2.0;
    vinn = COMMON_MODE - differential / 2.0;
  endtask

  function automatic real code_centre(input int code);
    return ((real'(code) + 0.5) / 512.0 - 1.0) * VREF;
  endfunction

  function automatic int ideal_code(input real differential);
    real level = $floor((differential + VREF) * 512.0 / VREF);
    return (level < 0.0) ? 0 : (level > 1023.0) ? 1023 : int'(level);
  endfunction

  // Wait for the next DVALID, at a falling edge
  task automatic wait_dvalid(output bit seen);
    seen = 1'b0;
    repeat (FRAME_BOUND) begin
      @(negedge clk);
      if (dvalid) begin
        seen = 1'b1;
        return;
      end
    end
  endtask

  // Convert one input in the next whole frame
  // The input changes in cycle 15, while no plate tracks it, so the next frame samples it from its edge 0.
  task automatic convert(input real differential, output int code, output bit whole);
    bit seen;
    seen = 1'b1;
    if (!dvalid) wait_dvalid(seen);
    apply_input(differential);
    if (seen) wait_dvalid(seen);
    code = seen ? int'(data) : -1;
    whole = seen && whole_frame();
  endtask

  task automatic convert_checked(input real differential, input int expected, input string label);
    int code;
    bit whole;
    convert(differential, code, whole);
    check(whole, $sformatf("no whole frame for %s", label));
    check(code == expected, $sformatf("code %0d for %s, expected %0d", code, label, expected));
  endtask

  // Code that a die without noise gives with a trim word and a decision threshold on the plate sums
  // Each kept main bit takes its P and N weights off XN - XP. A cal code takes its P bits off as well, or gives its
  // N bits back, while its capacitor's bit is set. The input moves XN - XP through the main arrays and through the
  // set cal plates, which sample VINP: a positive code's P plates add to the sampled charge as they add to the DAC,
  // and a negative code's N plates take from it.
  function automatic int reference_code(input real differential, input logic [24:0] word, input real threshold);
    real total_p, total_n, sampled, kept, trial, cal, vinp_level;
    int  code;
    total_p = 0.0;
    total_n = 0.0;
    for (int k = 0; k <= 10; k++) begin
      total_p += main_weight(1'b0, k);
      total_n += main_weight(1'b1, k);
    end
    vinp_level = COMMON_MODE + differential / 2.0;
    sampled = total_p * vinp_level - total_n * (COMMON_MODE - differential / 2.0) + total_n * VREF;
    for (int j = 0; j < 5; j++)
      for (int b = 0; b < 4; b++)
        if (word[5*j + b])
          sampled += (word[5*j + 4] ? -1.0 : 1.0) * CAL_SAMPLE * cal_weight(4*j + b) * vinp_level;
    kept = 0.0;
    code = 0;
    for (int k = 10; k >= 1; k--) begin
      cal = 0.0;
      if (k >= 6)
        for (int b = 0; b < 4; b++)
          if (word[5 * (k - 6) + b])
            cal += cal_weight(4 * (k - 6) + b);
      if (k >= 6 && word[5 * (k - 6) + 4])
        cal = -cal;
      trial = kept + main_weight(1'b0, k) + main_weight(1'b1, k) + cal;
      if (sampled - VREF * trial > threshold) begin
        kept = trial;
        code += 1 << (k - 1);
      end
    end
    return code;
  endfunction

  // Comparator offset of the die on the plate sums, which X sees through the attenuation
  function automatic real offset_threshold();
    return die_offset * (ARRAY_CX + COMP_CIN) / ARRAY_CX;
  endfunction

  // Four standard deviations of the comparator's noise and both sides' kT/C, on the plate sums
  function automatic real noise_margin();
    real ktc = (die_warm ? 1.380649e-23 * 300.15 : 0.0) / (ARRAY_CX + COMP_CIN);
    return 4.0 * $sqrt(die_noise * die_noise + 2.0 * ktc) * (ARRAY_CX + COMP_CIN) / ARRAY_CX;
  endfunction

  // Trim walk computed from the die's weights
  // Weights go to main LSB as measure.lsb_weights gives them. From C5 up, each target is the trimmed sum below plus
  // the remainders carried so far, the nearest code is taken (the smaller magnitude on a tie), clamped at 15, and
  // what it leaves is carried.
  int found[0:4];
  int computed[0:4];

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic real cal_value(input int code, input int capacitor, input real unit);
    real value = 0.0;
    int  bits = (code < 0) ? -code : code;
    for (int b = 0; b < 4; b++)
      if (bits & (1 << b))
        value += cal_weight(4 * capacitor + b) / (2.0 * unit);
    return (code < 0) ? -value : value;
  endfunction

  task automatic compute_walk();
    real unit, carried, wanted, distance, best_distance, added;
    real main[0:10];
    real trimmed[0:10];
    real below;
    int  best;

    unit = 0.0;
    for (int k = 0; k <= 10; k++)
      unit += main_weight(1'b0, k) + main_weight(1'b1, k);
    unit = unit / 2048.0;
    for (int k = 0; k <= 10; k++) begin
      main[k] = (main_weight(1'b0, k) + main_weight(1'b1, k)) / (2.0 * unit);
      trimmed[k] = main[k];
    end

    carried = 0.0;
    for (int capacitor = 0; capacitor < 5; capacitor++) begin
      below = 0.0;
      for (int k = 0; k < 6 + capacitor; k++)
        below += trimmed[k];
      wanted = below + carried - main[6 + capacitor];
      best = 0;
      best_distance = magnitude(wanted);
      for (int code = -15; code <= 15; code++) begin
        distance = magnitude(cal_value(code, capacitor, unit) - wanted);
        if (distance < best_distance || (distance == best_distance && code * code < best * best)) begin
          best = code;
          best_distance = distance;
        end
      end
      added = cal_value(best, capacitor, unit);
      trimmed[6 + capacitor] = main[6 + capacitor] + added;
      carried += wanted - added;
      computed[capacitor] = best;
    end
  endtask

  // Trims

  function automatic int trim_value(input logic [4:0] value);
    return value[4] ? -int'(value[3:0]) : int'(value[3:0]);
  endfunction

  function automatic logic [4:0] trim_bits(input int value);
    int magnitude = (value < 0) ? -value : value;
    return {value < 0, 4'(magnitude)};
  endfunction

  task automatic read_found();
    for (int i = 0; i < 5; i++)
      found[i] = trim_value(trim_out[5*i +: 5]);
  endtask

  // Wait for TRIM_DONE with TRIM_MODE high
  task automatic finish_trim(output bit finished);
    int waited = 0;
    while (!trim_done && waited < TRIM_BOUND) begin
      @(negedge clk);
      waited++;
    end
    finished = trim_done;
    check(finished, $sformatf("no TRIM_DONE within %0d cycles", TRIM_BOUND));
    check(!$isunknown(trim_out), "TRIM_OUT unknown at TRIM_DONE");
    read_found();
    $display("  trim done after %0d cycles, %0d measurements", waited, measurements);
  endtask

  // Run one trim from a rising TRIM_MODE and leave trim mode
  // The synchroniser clears TRIM_OUT and TRIM_DONE three edges after the rise, so they are read after four.
  task automatic run_trim();
    bit finished;
    measurements = 0;
    trim_mode = 1'b1;
    repeat (4) @(negedge clk);
    check(!trim_done && trim_out == 25'd0, "TRIM_OUT or TRIM_DONE not cleared by the rising TRIM_MODE");
    finish_trim(finished);
    trim_mode = 1'b0;
    repeat (4) @(negedge clk);
  endtask

  // Name the capacitors in the order measured, each run once with its pairs
  function automatic string measured_order();
    string text = "";
    int    run = 0;
    for (int m = 0; m < MEASUREMENTS && m < measurements; m++) begin
      run++;
      if (m + 1 == measurements || m + 1 == MEASUREMENTS || order[m + 1] != order[m]) begin
        if (text != "")
          text = {text, ", "};
        text = {text, $sformatf("C%0d %0d times", 5 + order[m], run)};
        run = 0;
      end
    end
    if (text == "")
      text = "nothing";
    return text;
  endfunction

  function automatic int pairs_of(input int capacitor);
    return 1 << PAIRS_LOG2[4*capacitor +: 4];
  endfunction

  function automatic int capacitor_of(input int measurement);
    int first = 0;
    for (int j = 0; j < 5; j++) begin
      first += pairs_of(j);
      if (measurement < first) return j;
    end
    return 5;
  endfunction

  function automatic bit in_order();
    for (int m = 0; m < MEASUREMENTS; m++)
      if (m >= measurements || order[m] != capacitor_of(m)) return 1'b0;
    return 1'b1;
  endfunction

  // Check the engine's order and each found code against the walk, within one cal LSB
  task automatic check_trim();
    compute_walk();
    $display("  codes C5 to C9: found %0d %0d %0d %0d %0d, computed %0d %0d %0d %0d %0d", found[0], found[1],
             found[2], found[3], found[4], computed[0], computed[1], computed[2], computed[3], computed[4]);
    check(measurements == MEASUREMENTS, $sformatf("%0d measurements, expected %0d", measurements, MEASUREMENTS));
    check(in_order(), $sformatf("measured %s, expected C5 to C9 with %0d, %0d, %0d, %0d and %0d pairs",
                                measured_order(), pairs_of(0), pairs_of(1), pairs_of(2), pairs_of(3), pairs_of(4)));
    for (int i = 0; i < 5; i++)
      check(found[i] - computed[i] <= 1 && computed[i] - found[i] <= 1,
            $sformatf("C%0d code %0d, computed %0d", 5 + i, found[i], computed[i]));
  endtask

  task automatic trim_die();
    load_die(case_name);
    run_trim();
    check_trim();
  endtask

  // Errors of the mixed die, in LSB on both sides
  task automatic mixed_errors();
    error_p[10] = 0.6;  error_n[10] = 0.6;
    error_p[9] = 0.3;   error_n[9] = 0.3;
    error_p[8] = -0.4;  error_n[8] = -0.4;
    error_p[7] = -0.2;  error_n[7] = -0.2;
    error_p[6] = 0.15;  error_n[6] = 0.15;
  endtask

  // Inputs of the ideal-code case
  // Ten codes at the ends and the middle, 64 spread over the range, and one input beyond each end.
  function automatic real ideal_input(input int n);
    case (n)
      0, 1, 2: return code_centre(n);
      3, 4, 5, 6: return code_centre(507 + n);
      7, 8, 9: return code_centre(1014 + n);
      74: return -1.05 * VREF;
      75: return 1.05 * VREF;
      default: return code_centre(8 + 16 * (n - 10));
    endcase
  endfunction

  task automatic ideal_codes();
    real level;
    int  code;
    bit  whole;
    int  wrong;
    int  broken;

    begin_case("ideal_codes");
    ideal_die();
    load_die(case_name);
    wrong = 0;
    broken = 0;
    for (int n = 0; n < 76; n++) begin
      level = ideal_input(n);
      convert(level, code, whole);
      if (!whole) broken++;
      if (code != ideal_code(level)) begin
        wrong++;
        $display("  input %.6f V gave code %0d, expected %0d", level, code, ideal_code(level));
      end
    end
    $display("  76 inputs, %0d codes off, %0d frames not whole", wrong, broken);
    check(wrong == 0, $sformatf("%0d of 76 codes off", wrong));
    check(broken == 0, $sformatf("%0d of 76 frames not whole", broken));
    end_case();
  endtask

  // Mode changes

  task automatic wait_measuring(input int capacitor);
    int waited = 0;
    while (!(control.meas && control.meas_sel == 3'(capacitor)) && waited < TRIM_BOUND) begin
      @(negedge clk);
      waited++;
    end
    check(control.meas && control.meas_sel == 3'(capacitor), $sformatf("C%0d never measured", 5 + capacitor));
  endtask

  task automatic wait_cycle(input int wanted);
    int waited = 0;
    do begin
      @(negedge clk);
      waited++;
    end while (cycle != wanted && waited < FRAME_BOUND);
    check(cycle == wanted, $sformatf("no cycle %0d of a frame", wanted));
  endtask

  task automatic trim_mode_falls_mid_trim();
    int counted;
    int waited;
    bit kept_clear;

    begin_case("trim_mode_falls_mid_trim");
    ideal_die();
    load_die(case_name);
    measurements = 0;
    trim_mode = 1'b1;
    wait_measuring(2);
    repeat (20) @(negedge clk);
    apply_input(code_centre(321));
    trim_mode = 1'b0;
    counted = measurements;

    // Watch TRIM_OUT and TRIM_DONE up to the first DVALID and 200 cycles past it
    kept_clear = 1'b1;
    waited = 0;
    do begin
      @(negedge clk);
      waited++;
      if (trim_done !== 1'b0 || trim_out !== 25'd0) kept_clear = 1'b0;
    end while (!dvalid && waited < FRAME_BOUND);
    check(dvalid, "no DVALID after TRIM_MODE fell");
    $display("  first DVALID %0d cycles after TRIM_MODE fell, code %0d", waited, data);
    check(whole_frame(), "the first DVALID after the abort ends no whole frame");
    check(data == 10'd321, $sformatf("first code %0d after the abort, expected 321", data));
    repeat (200) begin
      @(negedge clk);
      if (trim_done !== 1'b0 || trim_out !== 25'd0) kept_clear = 1'b0;
    end
    check(kept_clear, "TRIM_OUT or TRIM_DONE set after TRIM_MODE fell");
    check(measurements == counted, "a measurement started after TRIM_MODE fell");
    convert_checked(code_centre(654), 654, "code 654 after the abort");
    end_case();
  endtask

  task automatic rst_n_mid_conversion();
    bit seen;

    begin_case("rst_n_mid_conversion");
    ideal_die();
    load_die(case_name);
    convert_checked(code_centre(700), 700, "code 700 before the reset");
    check(data != 10'd0, "nothing on DATA to clear");
    wait_cycle(8);
    #3;
    rst_n = 1'b0;
    #1;
    check(data === 10'd0 && dvalid === 1'b0, $sformatf("DATA %0d, DVALID %b just after RST_N fell", data, dvalid));
    check(smp === 1'b0 && rst === 1'b0 && hold === 1'b0 && pre === 1'b0 && clkc === 1'b0 && dp === 11'd0
          && dn === 11'h7ff && calp === 20'd0 && caln === 20'd0 && trim_out === 25'd0 && trim_done === 1'b0,
          "outputs not at their reset levels just after RST_N fell");
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    apply_input(code_centre(222));
    wait_dvalid(seen);
    check(seen, "no DVALID after RST_N rose");
    check(whole_frame(), "the first DVALID after reset ends no whole frame");
    check(data == 10'd222, $sformatf("first code %0d after reset, expected 222", data));
    $display("  first code %0d after reset", data);
    end_case();
  endtask

  task automatic trim_in_changes_mid_conversion();
    logic [24:0] old_word, new_word;
    real         level;
    int          old_code, new_code;
    bit          seen;

    begin_case("trim_in_changes_mid_conversion");
    ideal_die();
    load_die(case_name);
    old_word = {trim_bits(-7), trim_bits(0), trim_bits(5), trim_bits(0), trim_bits(3)};
    new_word = {trim_bits(15), trim_bits(-9), trim_bits(0), trim_bits(-11), trim_bits(0)};
    level = code_centre(700);
    old_code = reference_code(level, old_word, 0.0);
    new_code = reference_code(level, new_word, 0.0);
    $display("  input at the centre of code 700, %0d with the old codes, %0d with the new", old_code, new_code);
    check(old_code != new_code, "the two words give the same code");

    // Convert a whole frame with the old codes, then change them in cycle 6 of the next
    trim_in = old_word;
    wait_dvalid(seen);
    apply_input(level);
    wait_dvalid(seen);
    check(seen && data == 10'(old_code), $sformatf("code %0d with the old codes throughout", data));
    wait_cycle(6);
    trim_in = new_word;
    wait_dvalid(seen);
    check(seen && whole_frame(), "no whole frame across the change");
    check(data == 10'(old_code), $sformatf("code %0d in the frame of the change, expected %0d", data, old_code));
    $display("  frame of the change gave %0d", data);
    wait_dvalid(seen);
    check(seen && whole_frame(), "no whole frame after the change");
    check(data == 10'(new_code), $sformatf("code %0d in the next frame, expected %0d", data, new_code));
    $display("  next frame gave %0d", data);
    trim_in = 25'd0;
    end_case();
  endtask

  // Raise TRIM_MODE again after a finished trim, and again in the middle of one
  task automatic trim_mode_rises_again();
    bit finished;

    begin_case("trim_mode_rises_again");
    measured_die(7);
    mixed_errors();
    load_die(case_name);
    run_trim();
    check(trim_done && trim_out != 25'd0, "the first trim left nothing to clear");
    $display("  after TRIM_MODE fell: TRIM_OUT %h, TRIM_DONE %b", trim_out, trim_done);

    // Clear at once and restart from C5
    measurements = 0;
    trim_mode = 1'b1;
    repeat (4) @(negedge clk);
    check(!trim_done && trim_out == 25'd0, "TRIM_OUT or TRIM_DONE not cleared within four cycles of the rise");
    finish_trim(finished);
    check_trim();

    // Start a third trim and drop and raise TRIM_MODE while C8 is measured
    trim_mode = 1'b0;
    repeat (4) @(negedge clk);
    trim_mode = 1'b1;
    wait_measuring(3);
    trim_mode = 1'b0;
    repeat (8) @(negedge clk);
    measurements = 0;
    trim_mode = 1'b1;
    repeat (4) @(negedge clk);
    check(!trim_done && trim_out == 25'd0, "TRIM_OUT or TRIM_DONE set after the second rise");
    finish_trim(finished);
    check(measurements > 0 && order[0] == 0, $sformatf("the second restart began with C%0d", 5 + order[0]));
    check_trim();
    trim_mode = 1'b0;
    repeat (4) @(negedge clk);
    end_case();
  endtask

  // Sampling selects

  // Expect SELP to carry the magnitudes of the positive codes and SELN those of the negative ones
  function automatic logic [19:0] wanted_select(input logic [24:0] word, input bit negative_side);
    logic [19:0] wanted = 20'd0;
    int          value;
    for (int j = 0; j < 5; j++) begin
      value = trim_value(word[5*j +: 5]);
      if (!negative_side && value > 0) wanted[4*j +: 4] = 4'(value);
      if (negative_side && value < 0) wanted[4*j +: 4] = 4'(-value);
    end
    return wanted;
  endfunction

  function automatic bit select_is(input logic [24:0] word);
    return selp === wanted_select(word, 1'b0) && seln === wanted_select(word, 1'b1);
  endfunction

  function automatic string select_text();
    return $sformatf("SELP %h SELN %h", selp, seln);
  endfunction

  // Codes of one capacitor, the cycles in which TRIM_IN changes, and points of a measurement
  int select_codes[6] = '{15, -15, 5, -10, 10, -5};
  int change_cycles[7] = '{6, 15, 0, 2, 9, 14, 4};
  int leave_points[10] = '{0, 1, 5, 31, 33, 35, 37, 40, 43, 46};

  // Change TRIM_IN in one cycle and follow SEL to the next frame start and through its tracking
  // SEL keeps the old word up to the edge that ends cycle 15, and has the new one as SMP rises there.
  task automatic change_select(input logic [24:0] word, input int change_cycle, output int misses);
    logic [24:0] old_word;
    bit          started;
    int          waited;
    misses = 0;
    old_word = trim_in;
    wait_cycle(change_cycle);
    trim_in = word;
    started = 1'b0;
    waited = 0;
    do begin
      @(negedge clk);
      waited++;
      if (cycle == 0) started = 1'b1;
      if (!select_is(started ? word : old_word)) begin
        misses++;
        if (misses == 1)
          $display("  TRIM_IN %h from cycle %0d: %s in cycle %0d, expected word %h", word, change_cycle,
                   select_text(), cycle, started ? word : old_word);
      end
      if (started && cycle == 0 && smp !== 1'b1) misses++;
    end while (!(started && cycle == 4) && waited < FRAME_BOUND);
    if (!started) misses++;
  endtask

  // Keep the words in a fixed array
  // Icarus 13 stops with a segmentation fault on a queue in an automatic task.
  task automatic sel_follows_sign();
    logic [24:0] words[0:32];
    logic [24:0] word;
    int          count;
    int          misses;
    int          failed_words;

    begin_case("sel_follows_sign");
    ideal_die();
    load_die(case_name);
    trim_in = 25'd0;

    // Set one capacitor at a time, then every capacitor with both signs and a negative zero
    count = 0;
    for (int j = 0; j < 5; j++)
      foreach (select_codes[n]) begin
        word = 25'd0;
        word[5*j +: 5] = trim_bits(select_codes[n]);
        words[count] = word;
        count++;
      end
    words[count] = {trim_bits(-9), trim_bits(6), 5'b1_0000, trim_bits(3), trim_bits(-12)};
    words[count + 1] = {trim_bits(7), trim_bits(-11), trim_bits(14), trim_bits(-1), trim_bits(2)};
    words[count + 2] = 25'd0;
    count += 3;

    failed_words = 0;
    for (int n = 0; n < count; n++) begin
      change_select(words[n], change_cycles[n % 7], misses);
      if (misses != 0) failed_words++;
    end
    $display("  %0d words, each changed in a cycle of a running frame, %0d with SEL off", count, failed_words);
    check(failed_words == 0, $sformatf("SEL off for %0d of %0d words", failed_words, count));
    end_case();
  endtask

  // Hold SEL at 0 from three edges after TRIM_MODE rises, through the start-up wait, every pair and the
  // conversions after TRIM_DONE, and take it back at the first frame start after TRIM_MODE falls
  // The synchroniser's two flops and the SEL register take the three edges.
  task automatic sel_clear_through_trim();
    logic [24:0] word;
    int          watched, waiting, measuring, between, after_done, set_cycles, waited;
    bit          finished;

    begin_case("sel_clear_through_trim");
    measured_die(21);
    mixed_errors();
    load_die(case_name);
    word = {trim_bits(-9), trim_bits(6), trim_bits(-3), trim_bits(11), trim_bits(-7)};
    trim_in = word;
    wait_cycle(2);
    check(select_is(word), $sformatf("%s before the trim", select_text()));

    measurements = 0;
    trim_mode = 1'b1;
    repeat (3) @(negedge clk);
    watched = 0;
    waiting = 0;
    measuring = 0;
    between = 0;
    after_done = 0;
    set_cycles = 0;
    waited = 0;
    while (waited < TRIM_BOUND && after_done < 100) begin
      @(negedge clk);
      waited++;
      watched++;
      if (measurements == 0) waiting++;
      if (control.meas) measuring++;
      if (control.sequencer.running && !control.meas && measurements > 0) between++;
      if (trim_done) after_done++;
      if (selp !== 20'd0 || seln !== 20'd0) begin
        set_cycles++;
        if (set_cycles == 1)
          $display("  %s at cycle %0d with TRIM_MODE high", select_text(), cycles);
      end
    end
    finished = trim_done;
    $display("  %0d cycles watched: %0d in the start-up wait, %0d measuring, %0d between pairs, %0d after TRIM_DONE",
             watched, waiting, measuring, between, after_done);
    check(finished, $sformatf("no TRIM_DONE within %0d cycles", TRIM_BOUND));
    check(measurements == MEASUREMENTS, $sformatf("%0d measurements, expected %0d", measurements, MEASUREMENTS));
    check(waiting > 100 && between > 0, "the watch missed the start-up wait or the gaps between pairs");
    check(set_cycles == 0, $sformatf("SEL set in %0d cycles with TRIM_MODE high", set_cycles));

    // Take the word back at the next frame start
    trim_mode = 1'b0;
    repeat (3) @(negedge clk);
    check(selp === 20'd0 && seln === 20'd0, $sformatf("%s before a frame start", select_text()));
    while (cycle != 0 && waited < TRIM_BOUND + 3 * FRAME_BOUND) begin
      @(negedge clk);
      waited++;
    end
    check(cycle == 0 && smp && select_is(word), $sformatf("%s as SMP rose after TRIM_MODE fell", select_text()));
    trim_in = 25'd0;
    end_case();
  endtask

  // Frame starts

  // Wait for the next SMP rise and check the cycle before it
  // edges is the number of falling edges to the rise, so that a start one cycle late shows.
  task automatic frame_start(input string label, output int edges);
    int rises;
    int bad;
    rises = smp_rises;
    bad = bad_rises;
    edges = 0;
    while (smp_rises == rises && edges < 3 * FRAME_BOUND) begin
      @(negedge clk);
      edges++;
    end
    check(smp_rises > rises, $sformatf("no SMP rise %s", label));
    check(bad_rises == bad, $sformatf("SMP rose %s without a whole cycle 15 before it", label));
  endtask

  // Check the reset levels, release RST_N at a falling edge and check the first frame and its code
  // The reset state holds RST and PRE low, so that the reset switches' bootstrap charges and the plates keep their
  // charge. The first edge then gives a whole cycle 15 and the second raises SMP.
  task automatic release_reset(input logic [24:0] word, input real level, input string label);
    int edges;
    int code;
    bit seen;
    check(smp === 1'b0 && rst === 1'b0 && hold === 1'b0 && pre === 1'b0 && clkc === 1'b0 && dp === 11'd0
          && dn === 11'h7ff && calp === 20'd0 && caln === 20'd0 && selp === 20'd0 && seln === 20'd0
          && dvalid === 1'b0, $sformatf("outputs not at their reset levels %s", label));
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    #1;
    check(pre === 1'b0 && rst === 1'b0 && smp === 1'b0, $sformatf("PRE, RST or SMP high before the first edge %s",
                                                            label));
    frame_start(label, edges);
    check(edges == 2, $sformatf("SMP rose at falling edge %0d after the release %s, expected 2", edges, label));
    wait_dvalid(seen);
    code = seen ? int'(data) : -1;
    $display("  %s: SMP at falling edge %0d, code %0d", label, edges, code);
    check(seen && whole_frame(), $sformatf("no whole frame %s", label));
    check(code == reference_code(level, word, 0.0), $sformatf("code %0d %s, expected %0d", code, label,
                                                             reference_code(level, word, 0.0)));
  endtask

  task automatic frame_start_after_reset();
    logic [24:0] word;
    real         level;

    begin_case("frame_start_after_reset");
    ideal_die();
    word = {trim_bits(11), trim_bits(-6), trim_bits(0), trim_bits(-13), trim_bits(4)};
    trim_in = word;
    load_die(case_name);
    rst_n = 1'b0;
    #1;
    level = code_centre(612);
    apply_input(level);
    release_reset(word, level, "after the first reset");

    // Assert RST_N in each step of a running frame
    for (int step = 0; step < 16; step++) begin
      wait_cycle(step);
      #3;
      rst_n = 1'b0;
      #1;
      level = code_centre(40 + 61 * step);
      apply_input(level);
      release_reset(word, level, $sformatf("after a reset in cycle %0d", step));
    end
    trim_in = 25'd0;
    end_case();
  endtask

  // Drop TRIM_MODE and check the next frame's start, its SEL and its code
  task automatic leave_trim(input logic [24:0] word, input real level, input string label);
    int edges;
    int code;
    bit seen;
    apply_input(level);
    trim_mode = 1'b0;
    frame_start(label, edges);
    check(select_is(word), $sformatf("%s as SMP rose %s", select_text(), label));
    wait_dvalid(seen);
    code = seen ? int'(data) : -1;
    $display("  %s: SMP at falling edge %0d, code %0d", label, edges, code);
    check(seen && whole_frame(), $sformatf("no whole frame %s", label));
    check(code == reference_code(level, word, 0.0), $sformatf("code %0d %s, expected %0d", code, label,
                                                             reference_code(level, word, 0.0)));
    repeat (4) @(negedge clk);
  endtask

  // Drop TRIM_MODE at points of C5's first measurement, at its end, between two pairs and after a whole trim
  // Role A's preset holds for 32 cycles from the first edge after meas rises, its search follows, and role B's
  // preset and search take the next eight steps each.
  task automatic frame_start_after_trim_mode();
    logic [24:0] word;
    int          waited;
    int          edges;
    bit          finished;

    begin_case("frame_start_after_trim_mode");
    ideal_die();
    load_die(case_name);
    word = {trim_bits(-4), trim_bits(9), trim_bits(-15), trim_bits(2), trim_bits(-8)};
    trim_in = word;

    foreach (leave_points[n]) begin
      trim_mode = 1'b1;
      wait_measuring(0);
      repeat (leave_points[n]) @(negedge clk);
      check(control.meas, $sformatf("the measurement ended before cycle %0d of it", leave_points[n]));
      leave_trim(word, code_centre(100 + 90 * n), $sformatf("after TRIM_MODE fell %0d cycles into a measurement",
                                                            leave_points[n]));
    end

    // Drop it as the measurement holds its result
    trim_mode = 1'b1;
    wait_measuring(0);
    waited = 0;
    while (!control.meas_done && waited < FRAME_BOUND * 4) begin
      @(negedge clk);
      waited++;
    end
    check(control.meas_done, "the measurement never finished");
    leave_trim(word, code_centre(901), "after TRIM_MODE fell at the end of a measurement");

    // Drop it in the gap between two pairs
    trim_mode = 1'b1;
    wait_measuring(0);
    waited = 0;
    while (control.meas && waited < FRAME_BOUND * 4) begin
      @(negedge clk);
      waited++;
    end
    check(!control.meas && control.sequencer.running, "no gap between two pairs");
    leave_trim(word, code_centre(77), "after TRIM_MODE fell between two pairs");

    // Finish a trim, convert with TRIM_MODE still high, then drop it
    measurements = 0;
    trim_mode = 1'b1;
    finish_trim(finished);
    frame_start("after TRIM_DONE", edges);
    check(selp === 20'd0 && seln === 20'd0, $sformatf("%s after TRIM_DONE with TRIM_MODE high", select_text()));
    wait_cycle(9);
    leave_trim(word, code_centre(345), "after TRIM_MODE fell after a whole trim");
    trim_in = 25'd0;
    end_case();
  endtask

  // Check every SMP rise of the bench
  task automatic every_frame_from_cycle_15();
    begin_case("every_frame_from_cycle_15");
    $display("  %0d SMP rises in the bench, %0d without a whole cycle 15 before them", smp_rises, bad_rises);
    check(smp_rises > 100, $sformatf("only %0d SMP rises", smp_rises));
    check(bad_rises == 0, $sformatf("%0d SMP rises without a whole cycle 15 before them", bad_rises));
    end_case();
  endtask

  // Run the cases
  int  code;
  bit  whole;
  real end_inputs[4];

  initial begin
    end_inputs[0] = code_centre(0);
    end_inputs[1] = code_centre(1023);
    end_inputs[2] = code_centre(0) - 16.0 * VREF / 512.0;
    end_inputs[3] = code_centre(1023) + 16.0 * VREF / 512.0;
  end

  initial begin
    $display("logic bench: huscal_logic with %0d, %0d, %0d, %0d and %0d pairs and START_CYCLES %0d around huscal_model",
             pairs_of(0), pairs_of(1), pairs_of(2), pairs_of(3), pairs_of(4), START_CYCLES);

    ideal_codes();

    // Trim the ideal die, whose residues sit on the comparator's threshold with no noise
    begin_case("trim_ideal_die");
    ideal_die();
    trim_die();
    check(found[0] == 0 && found[1] == 0 && found[2] == 0 && found[3] == 0 && found[4] == 0,
          $sformatf("codes %0d %0d %0d %0d %0d on the ideal die", found[0], found[1], found[2], found[3], found[4]));
    end_case();

    // Whole trims on dies with known capacitances
    begin_case("trim_offset_alone");
    measured_die(11);
    trim_die();
    end_case();

    begin_case("trim_c9_heavy");
    measured_die(12);
    error_p[10] = 0.6;
    error_n[10] = 0.6;
    trim_die();
    end_case();

    begin_case("trim_c5_n_heavy");
    measured_die(13);
    error_n[6] = 1.0;
    trim_die();
    end_case();

    begin_case("trim_mixed_errors");
    measured_die(14);
    mixed_errors();
    trim_die();
    end_case();

    // C9 4.5 LSB heavy wants about -22 cal LSB
    begin_case("trim_c9_beyond_range");
    measured_die(15);
    error_p[10] = 4.5;
    error_n[10] = 4.5;
    trim_die();
    check(computed[4] == -15, $sformatf("the walk gives C9 %0d, not the clamp", computed[4]));
    check(found[4] == -15, $sformatf("C9 code %0d, expected -15", found[4]));
    end_case();

    // Mode changes
    trim_mode_falls_mid_trim();
    rst_n_mid_conversion();
    trim_in_changes_mid_conversion();
    trim_mode_rises_again();

    // Ends of the range on a trimmed die
    // The set cal plates sample VINP's common mode too, so the centres of the end codes give the codes that the
    // die's weights, its trim word and its comparator offset give, and inputs beyond the ends give the end codes.
    // A decision within the die's noise of the threshold may go either way, so the code may lie anywhere between
    // the codes of a threshold four standard deviations of noise above and below the offset.
    begin_case("ends_of_range");
    measured_die(16);
    mixed_errors();
    trim_die();
    trim_in = trim_out;
    foreach (end_inputs[n]) begin
      int lowest, highest;
      convert(end_inputs[n], code, whole);
      lowest = reference_code(end_inputs[n], trim_in, offset_threshold() + noise_margin());
      highest = reference_code(end_inputs[n], trim_in, offset_threshold() - noise_margin());
      if (n >= 2) begin
        lowest = (end_inputs[n] < 0.0) ? 0 : 1023;
        highest = lowest;
      end
      $display("  input %+.6f V gave %0d, expected %0d to %0d", end_inputs[n], code, lowest, highest);
      check(whole && code >= lowest && code <= highest, $sformatf("code %0d at %+.6f V, expected %0d to %0d", code,
                                                                  end_inputs[n], lowest, highest));
    end
    trim_in = 25'd0;
    end_case();

    // SEL and frame starts
    sel_follows_sign();
    sel_clear_through_trim();
    frame_start_after_reset();
    frame_start_after_trim_mode();
    every_frame_from_cycle_15();

    $display("bench done: %0d cases, %0d failed, %0d clock cycles", cases, failed_cases, cycles);
    $finish;
  end

endmodule
