// Real-number model of huscal_core

`timescale 1ns / 1ps

module huscal_model (
    input  logic        smp,
    input  logic        rst,
    input  logic        hold,
    input  logic        pre,
    input  logic        clkc,
    input  logic [10:0] dp,
    input  logic [10:0] dn,
    input  logic [19:0] calp,
    input  logic [19:0] caln,
    input  logic [19:0] selp,
    input  logic [19:0] seln,
    input  logic [2:0]  dth,
    input  real         vinp,
    input  real         vinn,
    output logic        dout
);

  localparam int  MAIN = 11;
  localparam int  CAL = 20;
  localparam int  CHARGES = 5;
  localparam int  DITHER = 3;
  localparam int  SCALARS = 12;
  localparam int  SLOTS = SCALARS + 2 * MAIN + 4 * CAL + CHARGES + DITHER;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real KELVIN = 273.15;
  localparam int  NORMAL_SCALE = 1000000;

  // Bench conditions
  real vref;
  real temp;

  // huscal_vcm
  real vcm;

  // huscal_array, extracted
  real array_main_p[0:MAIN-1];
  real array_main_n[0:MAIN-1];
  real array_cal_p[0:CAL-1];
  real array_cal_n[0:CAL-1];
  real array_dith[0:DITHER-1];
  real array_cx;

  // huscal_cal_sw, sampling: each set plate's sampled weight over its driven weight
  real cal_sample_p[0:CAL-1];
  real cal_sample_n[0:CAL-1];

  // huscal_comp
  real comp_cin;
  real comp_offset;
  real comp_noise;
  real comp_delay;
  real comp_charge_step;
  real comp_charge[0:CHARGES-1];

  // huscal_cdac_sw, huscal_cal_sw and huscal_boot
  real drive_tau;
  real track_tau;

  // Noise draws
  int seed;

  // Derived from the parameters
  real top_cap;
  real atten;
  real input_gain;
  real ktc_sigma;

  // Plates of each side, main 0 to 10, cal 0 to 19 after them, then the dither plates
  // A plate relaxes from start_voltage at start_time toward its target with the time constant of its drive, or keeps
  // start_voltage with no drive. Its voltage is worked out only when its drive changes. The dither plates sit on the
  // P side alone, so the N side's three carry no weight.
  localparam int DITHERED = MAIN + CAL;
  localparam int PLATES = MAIN + CAL + DITHER;
  localparam int KEPT = 0;
  localparam int TRACKED = 1;
  localparam int DRIVEN = 2;
  real weight[0:1][0:PLATES-1];
  int  drive[0:1][0:PLATES-1];
  real target[0:1][0:PLATES-1];
  real start_voltage[0:1][0:PLATES-1];
  real start_time[0:1][0:PLATES-1];

  // Weighted plate sums of each side
  // Sum of weight * voltage = settled + tracked + driven, where settled holds each plate's target (or its kept
  // voltage) and tracked and driven hold the weighted distances to the targets, which decay with track_tau and
  // drive_tau. sampled is the sum at the sampling instant.
  real settled[0:1];
  real tracked[0:1];
  real driven[0:1];
  real sampled[0:1];

  // Top plates
  real ktc[0:1];
  real kept[0:1];
  real xp;
  real xn;

  // Inputs as they stood since the last update
  logic        smp_was = 1'b0;
  logic        rst_was = 1'b0;
  logic        hold_was = 1'b0;
  logic        pre_was = 1'b0;
  logic        clkc_was = 1'b0;
  logic [10:0] dp_was = 11'd0;
  logic [10:0] dn_was = 11'd0;
  logic [19:0] calp_was = 20'd0;
  logic [19:0] caln_was = 20'd0;
  logic [19:0] selp_was = 20'd0;
  logic [19:0] seln_was = 20'd0;
  logic [2:0]  dth_was = 3'd0;
  real         vinp_was = 0.0;
  real         vinn_was = 0.0;

  real last_time = 0.0;
  bit  loaded = 1'b0;
  int  noise_state;
  bit  given[0:SLOTS-1];

  initial dout = 1'b0;

  // Parameter file

  function automatic string parameter_name(input int slot);
    case (slot)
      0: return "vref";
      1: return "temp";
      2: return "vcm";
      3: return "array_cx";
      4: return "comp_cin";
      5: return "comp_offset";
      6: return "comp_noise";
      7: return "comp_delay";
      8: return "comp_charge_step";
      9: return "drive_tau";
      10: return "track_tau";
      11: return "seed";
      default: ;
    endcase
    if (slot < SCALARS + MAIN) return $sformatf("array_main_p[%0d]", slot - SCALARS);
    if (slot < SCALARS + 2 * MAIN) return $sformatf("array_main_n[%0d]", slot - SCALARS - MAIN);
    if (slot < SCALARS + 2 * MAIN + CAL) return $sformatf("array_cal_p[%0d]", slot - SCALARS - 2 * MAIN);
    if (slot < SCALARS + 2 * MAIN + 2 * CAL) return $sformatf("array_cal_n[%0d]", slot - SCALARS - 2 * MAIN - CAL);
    if (slot < SCALARS + 2 * MAIN + 3 * CAL) return $sformatf("cal_sample_p[%0d]", slot - SCALARS - 2 * MAIN - 2 * CAL);
    if (slot < SCALARS + 2 * MAIN + 4 * CAL) return $sformatf("cal_sample_n[%0d]", slot - SCALARS - 2 * MAIN - 3 * CAL);
    if (slot < SCALARS + 2 * MAIN + 4 * CAL + CHARGES)
      return $sformatf("comp_charge[%0d]", slot - SCALARS - 2 * MAIN - 4 * CAL);
    return $sformatf("array_dith[%0d]", slot - SCALARS - 2 * MAIN - 4 * CAL - CHARGES);
  endfunction

  task automatic store(input int slot, input real value);
    case (slot)
      0: vref = value;
      1: temp = value;
      2: vcm = value;
      3: array_cx = value;
      4: comp_cin = value;
      5: comp_offset = value;
      6: comp_noise = value;
      7: comp_delay = value;
      8: comp_charge_step = value;
      9: drive_tau = value;
      10: track_tau = value;
      11: seed = int'(value);
      default:
        if (slot < SCALARS + MAIN) array_main_p[slot - SCALARS] = value;
        else if (slot < SCALARS + 2 * MAIN) array_main_n[slot - SCALARS - MAIN] = value;
        else if (slot < SCALARS + 2 * MAIN + CAL) array_cal_p[slot - SCALARS - 2 * MAIN] = value;
        else if (slot < SCALARS + 2 * MAIN + 2 * CAL) array_cal_n[slot - SCALARS - 2 * MAIN - CAL] = value;
        else if (slot < SCALARS + 2 * MAIN + 3 * CAL) cal_sample_p[slot - SCALARS - 2 * MAIN - 2 * CAL] = value;
        else if (slot < SCALARS + 2 * MAIN + 4 * CAL) cal_sample_n[slot - SCALARS - 2 * MAIN - 3 * CAL] = value;
        else if (slot < SCALARS + 2 * MAIN + 4 * CAL + CHARGES) comp_charge[slot - SCALARS - 2 * MAIN - 4 * CAL] = value;
        else array_dith[slot - SCALARS - 2 * MAIN - 4 * CAL - CHARGES] = value;
    endcase
  endtask

  task automatic load(input string path);
    int    file;
    int    line_number;
    int    fields;
    int    slot;
    string line;
    string name;
    string text;
    real   value;
    bit    valid;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
    foreach (given[i]) given[i] = 1'b0;
    line_number = 0;

    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;

      // Drop the comment and skip blank lines
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      name = "";
      fields = huscal_text::word_count(line);
      if (fields == 0) continue;
      name = huscal_text::word(line, 0);
      text = huscal_text::word(line, 1);
      if (fields != 2) $fatal(1, "model parameters: %s line %0d is not 'name value': %s", path, line_number, line);

      // Match the name and take the value
      slot = -1;
      for (int i = 0; i < SLOTS; i++)
        if (parameter_name(i) == name) slot = i;
      if (slot < 0) $fatal(1, "model parameters: unknown name %s on line %0d of %s", name, line_number, path);
      if (given[slot]) $fatal(1, "model parameters: %s given twice in %s", name, path);
      valid = huscal_text::is_number(text);
      value = huscal_text::number(text);
      if (!valid) $fatal(1, "model parameters: %s has no numeric value: %s", name, text);
      if (name == "seed" && (value != $floor(value) || value < 1.0 || value > 2.0e9))
        $fatal(1, "model parameters: seed %s is not a positive integer", text);
      store(slot, value);
      given[slot] = 1'b1;
    end
    $fclose(file);

    // Refuse a missing name or an impossible value
    foreach (given[i])
      if (!given[i]) $fatal(1, "model parameters: %s is missing from %s", parameter_name(i), path);
    if (vref <= 0.0 || array_cx <= 0.0 || comp_cin < 0.0 || comp_noise < 0.0 || comp_delay < 0.0
        || drive_tau <= 0.0 || track_tau <= 0.0 || temp <= -KELVIN || comp_charge_step <= 0.0)
      $fatal(1, "model parameters: vref, array_cx, the time constants or the temperature are out of range");
    foreach (array_main_p[k])
      if (array_main_p[k] <= 0.0 || array_main_n[k] <= 0.0)
        $fatal(1, "model parameters: main weight %0d is not positive", k);
    foreach (array_cal_p[b])
      if (array_cal_p[b] <= 0.0 || array_cal_n[b] <= 0.0)
        $fatal(1, "model parameters: cal weight %0d is not positive", b);
    foreach (array_dith[b])
      if (array_dith[b] <= 0.0)
        $fatal(1, "model parameters: dither weight %0d is not positive", b);
    foreach (cal_sample_p[b])
      if (cal_sample_p[b] < -2.0 || cal_sample_p[b] > 2.0 || cal_sample_n[b] < -2.0 || cal_sample_n[b] > 2.0)
        $fatal(1, "model parameters: sampled weight ratio of cal bit %0d is beyond 2", b);

    // Derive the attenuation, the input gain and the kT/C spread
    // input_gain is how far XN - XP moves for one volt of differential input, which refers a residue to the input.
    top_cap = array_cx + comp_cin;
    atten = array_cx / top_cap;
    input_gain = 0.0;
    foreach (array_main_p[k])
      input_gain += atten * (array_main_p[k] + array_main_n[k]) / 2.0;
    ktc_sigma = $sqrt(BOLTZMANN * (temp + KELVIN) / top_cap);
    noise_state = seed;

    // Start every plate at 0 V with no drive
    for (int i = 0; i < PLATES; i++) begin
      weight[0][i] = (i < MAIN) ? array_main_p[i] : (i < DITHERED) ? array_cal_p[i - MAIN] : array_dith[i - DITHERED];
      weight[1][i] = (i < MAIN) ? array_main_n[i] : (i < DITHERED) ? array_cal_n[i - MAIN] : 0.0;
      for (int side = 0; side < 2; side++) begin
        drive[side][i] = KEPT;
        target[side][i] = 0.0;
        start_voltage[side][i] = 0.0;
        start_time[side][i] = 0.0;
      end
    end
    for (int side = 0; side < 2; side++) begin
      settled[side] = 0.0;
      tracked[side] = 0.0;
      driven[side] = 0.0;
      sampled[side] = 0.0;
      ktc[side] = 0.0;
      kept[side] = 0.0;
    end
    last_time = $realtime * 1.0e-9;
    loaded = 1'b1;

    // Take the drives that the inputs give now
    for (int k = 0; k < MAIN; k++) begin
      drive_main(0, k, last_time);
      drive_main(1, k, last_time);
    end
    for (int b = 0; b < CAL; b++) begin
      drive_cal(0, b, last_time);
      drive_cal(1, b, last_time);
    end
    for (int b = 0; b < DITHER; b++)
      drive_dither(b, last_time);
    top_plates();
  endtask

  // Draws

  function automatic real normal();
    return real'($dist_normal(noise_state, 0, NORMAL_SCALE)) / real'(NORMAL_SCALE);
  endfunction

  // Plates

  function automatic real level(input logic bit_value);
    return bit_value ? vref : 0.0;
  endfunction

  function automatic real time_constant(input int kind);
    return (kind == TRACKED) ? track_tau : drive_tau;
  endfunction

  // v = target + (start_voltage - target) * exp(-(t - start_time) / tau)
  function automatic real voltage(input int side, input int i, input real now);
    if (drive[side][i] == KEPT) return start_voltage[side][i];
    return target[side][i] + (start_voltage[side][i] - target[side][i])
           * $exp(-(now - start_time[side][i]) / time_constant(drive[side][i]));
  endfunction

  // Give a plate a new drive, keeping its voltage, and move it between the sums
  task automatic redrive(input int side, input int i, input int kind, input real aim, input real now);
    real present;
    real w;
    if (kind == drive[side][i] && (kind == KEPT || aim == target[side][i])) return;
    present = voltage(side, i, now);
    w = weight[side][i];
    case (drive[side][i])
      KEPT: settled[side] -= w * present;
      TRACKED: begin
        settled[side] -= w * target[side][i];
        tracked[side] -= w * (present - target[side][i]);
      end
      default: begin
        settled[side] -= w * target[side][i];
        driven[side] -= w * (present - target[side][i]);
      end
    endcase
    case (kind)
      KEPT: settled[side] += w * present;
      TRACKED: begin
        settled[side] += w * aim;
        tracked[side] += w * (present - aim);
      end
      default: begin
        settled[side] += w * aim;
        driven[side] += w * (present - aim);
      end
    endcase
    drive[side][i] = kind;
    target[side][i] = aim;
    start_voltage[side][i] = present;
    start_time[side][i] = now;
  endtask

  // Drive a main plate from the input, VREF or its D bit, and a cal plate from its bit
  task automatic drive_main(input int side, input int k, input real now);
    logic bit_value;
    bit_value = (side != 0) ? dn[k] : dp[k];
    if (smp) redrive(side, k, TRACKED, (side != 0) ? vinn : vinp, now);
    else if (pre) redrive(side, k, DRIVEN, vref, now);
    else if (hold) redrive(side, k, DRIVEN, level(bit_value), now);
    else redrive(side, k, KEPT, 0.0, now);
  endtask

  // Track VINP on a set cal plate while SMP is high, on both sides, and drive it from its bit otherwise
  // The block run gives each set plate's sampled weight as a ratio to its driven weight, so the plate tracks that
  // ratio of VINP and a slip in the sampling path moves the input weight alone.
  task automatic drive_cal(input int side, input int b, input real now);
    logic selected;
    real  ratio;
    selected = (side != 0) ? seln[b] : selp[b];
    ratio = (side != 0) ? cal_sample_n[b] : cal_sample_p[b];
    if (smp && selected === 1'b1) redrive(side, MAIN + b, TRACKED, ratio * vinp, now);
    else redrive(side, MAIN + b, DRIVEN, level((side != 0) ? caln[b] : calp[b]), now);
  endtask

  // Drive a dither plate from its DTH bit; it never samples
  task automatic drive_dither(input int b, input real now);
    redrive(0, DITHERED + b, DRIVEN, level(dth[b]), now);
  endtask

  // Sum weight * voltage afresh from the plates, so that rounding does not build up over a long run
  task automatic resum(input int side, input real now);
    real present;
    settled[side] = 0.0;
    tracked[side] = 0.0;
    driven[side] = 0.0;
    for (int i = 0; i < PLATES; i++) begin
      present = voltage(side, i, now);
      start_voltage[side][i] = present;
      start_time[side][i] = now;
      case (drive[side][i])
        KEPT: settled[side] += weight[side][i] * present;
        TRACKED: begin
          settled[side] += weight[side][i] * target[side][i];
          tracked[side] += weight[side][i] * (present - target[side][i]);
        end
        default: begin
          settled[side] += weight[side][i] * target[side][i];
          driven[side] += weight[side][i] * (present - target[side][i]);
        end
      endcase
    end
  endtask

  // Top plates

  // Charge that a comparator input keeps over one decision
  // Piecewise linear through the block run's points at X - VCM = (k - 2) * comp_charge_step, extended along the
  // outer segments. The input pair draws its channel charge when CLKC rises and gives most of it back at reset; what
  // stays is gate current and the part that does not return, and it grows with X.
  function automatic real kept_charge(input real offset);
    real position;
    int  segment;
    position = offset / comp_charge_step + real'(CHARGES / 2);
    segment = int'($floor(position));
    if (segment < 0) segment = 0;
    if (segment > CHARGES - 2) segment = CHARGES - 2;
    return comp_charge[segment] + (position - real'(segment)) * (comp_charge[segment + 1] - comp_charge[segment]);
  endfunction

  // Take each input's kept charge off its X as CLKC falls
  task automatic keep_charge();
    kept[0] -= kept_charge(xp - vcm) / top_cap;
    kept[1] -= kept_charge(xn - vcm) / top_cap;
  endtask

  // X = VCM + atten * (weighted plate sum less its value at sampling) + kT/C + the charge that the comparator kept, or VCM while RST is high
  task automatic top_plates();
    if (rst_was) begin
      xp = vcm;
      xn = vcm;
    end else begin
      xp = vcm + atten * (settled[0] + tracked[0] + driven[0] - sampled[0]) + ktc[0] + kept[0];
      xn = vcm + atten * (settled[1] + tracked[1] + driven[1] - sampled[1]) + ktc[1] + kept[1];
    end
  endtask

  // Store the plate sums at the sampling instant and draw kT/C on each X
  // Each X gets a draw of sqrt(k T / (array_cx + comp_cin)), the charge that the opening reset switch leaves.
  task automatic sample(input real now);
    for (int side = 0; side < 2; side++) begin
      resum(side, now);
      sampled[side] = settled[side] + tracked[side] + driven[side];
      ktc[side] = ktc_sigma * normal();
      kept[side] = 0.0;
    end
  endtask

  // Comparator

  // DOUT = 1 when XN - XP > comp_offset + noise, comp_delay after CLKC rises, held until the next decision
  task automatic decide();
    bit decision;
    decision = (xn - xp) > comp_offset + comp_noise * normal();
    dout <= #(comp_delay * 1.0e9) decision;
  endtask

  // Bring the state up to the present
  // The span since the last update runs on the inputs that held during it, so the drives change only after the
  // sums and the kept charge have been moved. Only the plates whose drive may have changed are visited.
  task automatic refresh();
    real now;
    real span;
    logic [10:0] main_p, main_n;
    logic [19:0] cal_p, cal_n;
    logic [2:0] dither;
    logic clkc_rose;
    logic clkc_fell;
    logic rst_fell;

    now = $realtime * 1.0e-9;
    span = now - last_time;
    if (loaded) begin
      if (span > 0.0) begin
        for (int side = 0; side < 2; side++) begin
          tracked[side] *= $exp(-span / track_tau);
          driven[side] *= $exp(-span / drive_tau);
        end
      end

      // Find the plates whose drive may have changed
      if (smp !== smp_was || pre !== pre_was || hold !== hold_was || (smp && (vinp != vinp_was || vinn != vinn_was)))
      begin
        main_p = '1;
        main_n = '1;
      end else begin
        main_p = dp ^ dp_was;
        main_n = dn ^ dn_was;
      end
      if (smp !== smp_was || (smp && vinp != vinp_was)) begin
        cal_p = '1;
        cal_n = '1;
      end else begin
        cal_p = (calp ^ calp_was) | (selp ^ selp_was);
        cal_n = (caln ^ caln_was) | (seln ^ seln_was);
      end
      if ((main_p | main_n) !== 11'd0)
        for (int k = 0; k < MAIN; k++) begin
          if (main_p[k] !== 1'b0) drive_main(0, k, now);
          if (main_n[k] !== 1'b0) drive_main(1, k, now);
        end
      if ((cal_p | cal_n) !== 20'd0)
        for (int b = 0; b < CAL; b++) begin
          if (cal_p[b] !== 1'b0) drive_cal(0, b, now);
          if (cal_n[b] !== 1'b0) drive_cal(1, b, now);
        end
      dither = dth ^ dth_was;
      if (dither !== 3'd0)
        for (int b = 0; b < DITHER; b++)
          if (dither[b] !== 1'b0) drive_dither(b, now);
    end
    last_time = now;

    clkc_rose = clkc && !clkc_was;
    clkc_fell = !clkc && clkc_was;
    rst_fell = !rst && rst_was;
    smp_was = smp;
    rst_was = rst;
    hold_was = hold;
    pre_was = pre;
    clkc_was = clkc;
    dp_was = dp;
    dn_was = dn;
    calp_was = calp;
    caln_was = caln;
    selp_was = selp;
    seln_was = seln;
    dth_was = dth;
    vinp_was = vinp;
    vinn_was = vinn;
    if (!loaded) return;

    if (rst_fell) sample(now);
    if (rst) begin
      kept[0] = 0.0;
      kept[1] = 0.0;
    end
    top_plates();
    if (clkc_fell && !rst) begin
      keep_charge();
      top_plates();
    end
    if (clkc_rose) decide();
  endtask

  // Update at every change of an input
  // The logic moves several inputs on one edge, and each of them updates the state at the same instant. A span of
  // zero moves no plate, so the order in which they land does not matter.
  always @(smp or rst or hold or pre or clkc or dp or dn or calp or caln or selp or seln or dth or vinp or vinn)
    refresh();

endmodule
