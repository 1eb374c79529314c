// SAR register and trim measurement engine

module sar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        meas,
    input  logic [2:0]  meas_sel,
    input  logic [2:0]  dither,
    input  logic        dout,
    input  logic [24:0] cal_code,
    output logic        smp,
    output logic        rst,
    output logic        hold,
    output logic        pre,
    output logic        clkc,
    output logic [10:0] dp,
    output logic [10:0] dn,
    output logic [19:0] calp,
    output logic [19:0] caln,
    output logic [2:0]  dth,
    output logic [9:0]  data,
    output logic        dvalid,
    output logic [4:0]  raw_a,
    output logic [4:0]  raw_b,
    output logic [5:0]  meas_diff,
    output logic [4:0]  meas_code,
    output logic        meas_done
);

  // Frame state
  localparam int SETTLE_CYCLES = 32;

  logic       measuring;
  logic       starting;
  logic [4:0] settle;
  logic [3:0] step;
  logic [2:0] select;
  logic [2:0] level;
  logic       compare;
  logic       search_negative;
  logic [3:0] search_magnitude;

  // Next-cycle values
  logic       measuring_next;
  logic [4:0] settle_next;
  logic [3:0] step_next;
  logic [2:0] select_next;
  logic [2:0] level_next;
  logic       compare_next;
  logic       search_negative_next;
  logic [3:0] search_magnitude_next;
  logic       smp_next, rst_next, hold_next, pre_next;
  logic [10:0] dp_next;
  logic [19:0] calp_next, caln_next;
  logic [2:0] dth_next;
  logic [9:0] data_next;
  logic       dvalid_next;
  logic [4:0] raw_a_next, raw_b_next;
  logic [5:0] meas_diff_next;
  logic [4:0] meas_code_next;
  logic       meas_done_next;

  // Search helpers
  logic [3:0]  trial_bit;
  logic [3:0]  search_result;
  logic [4:0]  search_signed;
  logic [10:0] own_mask, lower_mask;
  logic [5:0]  difference;
  logic [4:0]  difference_magnitude;
  logic [3:0]  rounded_magnitude;

  // Resolve the current search trial
  // DOUT high reads as a residue at or above the trial. The negative side finds the largest N-side count k that
  // still leaves the residue below zero, so its floor is -(k + 1), the one's complement of k. Both signs then give
  // floor(residue), and a residue on a whole step gives that step.
  always_comb begin
    trial_bit     = 4'b1000 >> (step[2:0] - 3'd4);
    search_result = (dout ^ search_negative) ? search_magnitude : (search_magnitude & ~trial_bit);
    search_signed = {search_negative, search_result ^ {4{search_negative}}};
  end

  // Combine the two roles
  // Round half away from zero. The raw results lie within -16 to 15, so a difference of 31 rounds to 16, which
  // saturates at 15.
  always_comb begin
    difference           = {search_signed[4], search_signed} - {raw_a[4], raw_a};
    difference_magnitude = difference[5] ? 5'(-difference) : difference[4:0];
    rounded_magnitude    = (difference_magnitude == 5'd31) ? 4'd15 : 4'((difference_magnitude + 5'd1) >> 1);
  end

  // Sequence the conversion frame and the measurement
  always_comb begin
    measuring_next        = measuring;
    settle_next           = settle;
    step_next             = step + 4'd1;
    select_next           = select;
    level_next            = level;
    compare_next          = 1'b0;
    search_negative_next  = search_negative;
    search_magnitude_next = search_magnitude;
    smp_next              = 1'b0;
    rst_next              = 1'b0;
    hold_next             = 1'b0;
    pre_next              = 1'b0;
    dp_next               = dp;
    dth_next              = 3'd0;
    data_next             = data;
    dvalid_next           = 1'b0;
    raw_a_next            = raw_a;
    raw_b_next            = raw_b;
    meas_diff_next        = meas_diff;
    meas_code_next        = meas_code;
    meas_done_next        = meas_done;

    if (meas && !measuring) begin
      // Enter role A preset
      measuring_next        = 1'b1;
      step_next             = 4'd0;
      settle_next           = 5'(SETTLE_CYCLES - 1);
      select_next           = meas_sel;
      level_next            = dither;
      search_negative_next  = 1'b0;
      search_magnitude_next = 4'd0;
      raw_a_next            = 5'd0;
      raw_b_next            = 5'd0;
      meas_diff_next        = 6'd0;
      meas_code_next        = 5'd0;
      meas_done_next        = 1'b0;
    end else if (!meas && measuring) begin
      // Leave for a conversion frame at cycle 15
      measuring_next = 1'b0;
      step_next      = 4'd15;
      settle_next    = 5'd0;
      meas_done_next = 1'b0;
    end else if (measuring && settle != 5'd0) begin
      // Hold role A's preset while VCM recovers
      // Entering the preset moves every plate with RST on and kicks VCM, which recovers with a time constant of
      // about 0.2 us. Role B's preset moves no plate, so without this hold the two roles would decide at
      // different common modes and half the change of the comparator's offset would stay in the code.
      step_next   = 4'd0;
      settle_next = settle - 5'd1;
    end else if (starting) begin
      // Run a whole cycle 15 with RST on before the first frame
      step_next = 4'd15;
    end

    // Decode the measured capacitor and its lower group
    own_mask   = 11'd1 << (4'd6 + {1'b0, select_next});
    lower_mask = own_mask - 11'd1;

    if (!measuring_next) begin
      // Conversion frame
      case (step_next)
        4'd15: begin
          pre_next    = 1'b1;
          rst_next    = 1'b1;
          dp_next     = 11'd0;
          if (!measuring && step == 4'd14) begin
            data_next   = dp[10:1];
            dvalid_next = 1'b1;
          end
        end
        4'd0, 4'd1, 4'd2: begin
          smp_next = 1'b1;
          rst_next = 1'b1;
        end
        4'd3: smp_next = 1'b1;
        4'd4: begin
          hold_next    = 1'b1;
          compare_next = 1'b1;
          dp_next      = 11'b100_0000_0000;
        end
        default: begin
          // Keep or drop the decided bit, then place the next trial
          hold_next    = 1'b1;
          compare_next = (step_next <= 4'd13);
          if (!dout)
            dp_next[4'd15 - step_next] = 1'b0;
          if (step_next <= 4'd13)
            dp_next[4'd14 - step_next] = 1'b1;
        end
      endcase
    end else if (meas_done_next || (measuring && step == 4'd15)) begin
      // Close role B and hold the results
      if (!meas_done) begin
        raw_b_next     = search_signed;
        meas_diff_next = difference;
        meas_code_next = {difference[5], rounded_magnitude};
      end
      meas_done_next        = 1'b1;
      step_next             = 4'd15;
      hold_next             = 1'b1;
      rst_next              = 1'b1;
      dp_next               = 11'd0;
      search_negative_next  = 1'b0;
      search_magnitude_next = 4'd0;
    end else begin
      // Measurement role, A in steps 0 to 7 and B in steps 8 to 15
      hold_next = 1'b1;
      if (measuring && step == 4'd7)
        raw_a_next = search_signed;

      // Step the dither plates with the swap and hold them through the search
      // Both roles of a pair take the same level, so its charge cancels in B - A and only moves where each role's
      // floor falls. The plates stay at VSS through the preset, with RST on, and from the end of the role.
      case (step_next[2:0])
        3'd0, 3'd1, 3'd2: begin
          rst_next              = (step_next[2:0] != 3'd2);
          dp_next               = step_next[3] ? lower_mask : own_mask;
          search_negative_next  = 1'b0;
          search_magnitude_next = 4'd0;
        end
        3'd3: begin
          compare_next = 1'b1;
          dp_next      = step_next[3] ? own_mask : lower_mask;
          dth_next     = level;
        end
        3'd4: begin
          compare_next          = 1'b1;
          search_negative_next  = !dout;
          search_magnitude_next = 4'b1000;
          dth_next              = level;
        end
        default: begin
          compare_next          = 1'b1;
          search_magnitude_next = search_result | (trial_bit >> 1);
          dth_next              = level;
        end
      endcase
    end

    // Drive each cal array from its own bit
    for (int j = 0; j < 5; j++) begin
      logic [3:0] magnitude;
      logic       negative;
      logic       active;
      if (measuring_next && !meas_done_next && j == 32'(select_next)) begin
        magnitude = search_magnitude_next;
        negative  = search_negative_next;
        active    = 1'b1;
      end else begin
        magnitude = cal_code[5*j +: 4];
        negative  = cal_code[5*j + 4];
        active    = dp_next[6 + j];
      end
      calp_next[4*j +: 4] = (active && !negative) ? magnitude : 4'd0;
      caln_next[4*j +: 4] = (active && negative) ? magnitude : 4'd0;
    end
  end

  // Register every output
  // Open every switch in reset
  // The X and K reset switches take their bootstrapped gate from a capacitor that charges only while RST is low. Held
  // high from power-up it never charges and the switches stay open, so RST first rises at the first edge after
  // reset, which starts a whole cycle 15 before the first frame, or at the first role of a measurement. PRE stays
  // low with RST, so the plates keep their charge while X floats: precharged in reset, the plates of a side at VSS
  // would lift its floating X above VDD against a reset gate at VSS.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      measuring        <= 1'b0;
      starting         <= 1'b1;
      settle           <= 5'd0;
      step             <= 4'd15;
      select           <= 3'd0;
      level            <= 3'd0;
      compare          <= 1'b0;
      search_negative  <= 1'b0;
      search_magnitude <= 4'd0;
      smp              <= 1'b0;
      rst              <= 1'b0;
      hold             <= 1'b0;
      pre              <= 1'b0;
      dp               <= 11'd0;
      dn               <= 11'h7ff;
      calp             <= 20'd0;
      caln             <= 20'd0;
      dth              <= 3'd0;
      data             <= 10'd0;
      dvalid           <= 1'b0;
      raw_a            <= 5'd0;
      raw_b            <= 5'd0;
      meas_diff        <= 6'd0;
      meas_code        <= 5'd0;
      meas_done        <= 1'b0;
    end else begin
      measuring        <= measuring_next;
      starting         <= 1'b0;
      settle           <= settle_next;
      step             <= step_next;
      select           <= select_next;
      level            <= level_next;
      compare          <= compare_next;
      search_negative  <= search_negative_next;
      search_magnitude <= search_magnitude_next;
      smp              <= smp_next;
      rst              <= rst_next;
      hold             <= hold_next;
      pre              <= pre_next;
      dp               <= dp_next;
      dn               <= ~dp_next;
      calp             <= calp_next;
      caln             <= caln_next;
      dth              <= dth_next;
      data             <= data_next;
      dvalid           <= dvalid_next;
      raw_a            <= raw_a_next;
      raw_b            <= raw_b_next;
      meas_diff        <= meas_diff_next;
      meas_code        <= meas_code_next;
      meas_done        <= meas_done_next;
    end
  end

  // Gate the comparator clock into the low phase
  // The enable changes only after a rising edge, while the inverted clock is low, so the gate cannot glitch.
  assign clkc = ~clk & compare;

endmodule
