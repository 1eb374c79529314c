// Cal array drive rule

`timescale 1ns / 1ps

module drive_rule_tb;

  `include "harness.svh"

  // Compare every cal array with its own main bit
  bit rule_check = 1'b0;
  int rule_checks = 0;
  int rule_failures = 0;
  int sampling_checks = 0;
  int sampling_failures = 0;
  int active_cycles = 0;
  int cycle;

  task automatic check_arrays();
    logic [3:0] magnitude;
    logic       negative;
    logic [3:0] expected_p, expected_n;
    for (int j = 0; j < 5; j++) begin
      magnitude  = cal_code[5*j +: 4];
      negative   = cal_code[5*j + 4];
      expected_p = (dp[6 + j] && !negative) ? magnitude : 4'd0;
      expected_n = (dp[6 + j] && negative) ? magnitude : 4'd0;
      rule_checks++;
      if (calp[4*j +: 4] != expected_p || caln[4*j +: 4] != expected_n) begin
        rule_failures++;
        if (rule_failures <= 10)
          $display("  rule mismatch at %0.1f ns: C%0d bit %b code %b, calp %h caln %h", $realtime,
                   5 + j, dp[6 + j], cal_code[5*j +: 5], calp[4*j +: 4], caln[4*j +: 4]);
      end
    end
    if (calp != 20'd0 || caln != 20'd0)
      active_cycles++;
  endtask

  task automatic check_sampling();
    if (cycle == 15 || cycle <= 3) begin
      sampling_checks++;
      if (calp != 20'd0 || caln != 20'd0) begin
        sampling_failures++;
        if (sampling_failures <= 10)
          $display("  cal array high in cycle %0d at %0.1f ns: calp %h caln %h", cycle, $realtime, calp, caln);
      end
    end
  endtask

  always @(posedge clk) begin
    if (rst_n && rule_check) begin
      // Count frames from edge 2, since the first edge after reset starts a cycle 15
      #15;
      cycle = (edges + 14) % 16;
      check_arrays();
      check_sampling();
      #31.25;
      check_arrays();
      check_sampling();
    end
  end

  task automatic run_conversions(input int count);
    int code;
    bit seen;
    for (int n = 0; n < count; n++) begin
      convert((n % 2) ? -0.93 + 0.01 * n : 0.97 - 0.01 * n, code, seen);
      check(seen, "no dvalid");
    end
  endtask

  task automatic report_rule(input int min_active);
    check(rule_checks > 0, "no rule checks");
    check(rule_failures == 0, $sformatf("%0d of %0d rule checks failed", rule_failures, rule_checks));
    check(active_cycles >= min_active, $sformatf("cal arrays active in only %0d samples", active_cycles));
    $display("  %0d rule checks, %0d with an array driven", rule_checks, active_cycles);
    rule_checks = 0;
    rule_failures = 0;
    active_cycles = 0;
  endtask

  initial begin
    $display("drive rule bench");
    apply_input(0.5);
    reset_dut();
    rule_check = 1'b1;

    // Drive negative codes
    begin_case("negative_code_drives_n_array_only");
    cal_code = {5'b1_1101, 5'b1_1011, 5'b1_1111, 5'b1_1001, 5'b1_1110};
    run_conversions(8);
    report_rule(20);
    end_case();

    // Drive positive codes
    begin_case("positive_code_drives_p_array_only");
    cal_code = {5'b0_1101, 5'b0_1011, 5'b0_1111, 5'b0_1001, 5'b0_1110};
    run_conversions(8);
    report_rule(20);
    end_case();

    // Drive mixed signs
    begin_case("mixed_signs_follow_own_bit");
    cal_code = {5'b0_1111, 5'b1_1111, 5'b0_0111, 5'b1_1010, 5'b0_0001};
    run_conversions(8);
    report_rule(20);
    end_case();

    // Hold every array low while sampling
    begin_case("cal_low_from_edge_15_to_edge_4");
    cal_code = {5'b1_1111, 5'b0_1111, 5'b1_1111, 5'b0_1111, 5'b1_1111};
    sampling_checks = 0;
    sampling_failures = 0;
    run_conversions(12);
    check(sampling_checks >= 12 * 10, $sformatf("only %0d sampling checks", sampling_checks));
    check(sampling_failures == 0, $sformatf("%0d of %0d sampling checks failed", sampling_failures, sampling_checks));
    $display("  %0d sampling checks", sampling_checks);
    report_rule(20);
    end_case();

    rule_check = 1'b0;
    $display("bench done: %0d failures", total_failures);
    $finish;
  end

endmodule
