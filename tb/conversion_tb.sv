// Conversion frame and codes

`timescale 1ns / 1ps

module conversion_tb;

  `include "harness.svh"

  // Expected control levels of each frame cycle
  bit frame_check = 1'b0;
  int frame_failures = 0;
  int frame_checks = 0;

  task automatic check_frame(input bit condition, input string message);
    frame_checks++;
    if (!condition) begin
      frame_failures++;
      if (frame_failures <= 10)
        $display("  frame mismatch at %0.1f ns: %s", $realtime, message);
    end
  endtask

  bit first_frame = 1'b1;
  int cycle;

  always @(posedge clk) begin
    if (rst_n && frame_check) begin
      // Check the high phase
      // The first edge after reset starts a cycle 15, so frame 0 starts at edge 2.
      #15;
      cycle = (edges + 14) % 16;
      check_frame(smp == (cycle <= 3), $sformatf("smp %b in cycle %0d", smp, cycle));
      check_frame(rst == (cycle <= 2 || cycle == 15), $sformatf("rst %b in cycle %0d", rst, cycle));
      check_frame(pre == (cycle == 15), $sformatf("pre %b in cycle %0d", pre, cycle));
      check_frame(hold == (cycle >= 4 && cycle <= 14), $sformatf("hold %b in cycle %0d", hold, cycle));
      check_frame(dvalid == (cycle == 15 && !first_frame), $sformatf("dvalid %b in cycle %0d", dvalid, cycle));
      check_frame(dn == ~dp, $sformatf("dn %b against dp %b", dn, dp));
      check_frame(clkc == 1'b0, $sformatf("clkc high in the high phase of cycle %0d", cycle));
      if (cycle == 4)
        check_frame(dp == 11'b100_0000_0000, $sformatf("MSB trial dp %b", dp));
      if (cycle == 15 || cycle <= 3)
        check_frame(dp == 11'd0, $sformatf("dp %b outside the bit cycles", dp));
      if (cycle >= 5 && cycle <= 13)
        check_frame(dp[14 - cycle] == 1'b1 && (dp & ((11'd1 << (14 - cycle)) - 11'd1)) == 11'd0, $sformatf("trial dp %b in cycle %0d", dp, cycle));
      if (cycle == 14) first_frame = 1'b0;

      // Check the low phase
      #31.25;
      check_frame(clkc == (cycle >= 4 && cycle <= 13), $sformatf("clkc %b in the low phase of cycle %0d", clkc, cycle));
    end
  end

  int centres[20] = '{0, 1, 2, 255, 256, 511, 512, 513, 767, 1021, 1022, 1023,
                      64, 192, 320, 448, 576, 704, 832, 960};
  real extremes[6] = '{0.123456, -0.654321, 0.999, -0.999, 1.1, -1.1};
  real inputs[$];
  int code, expected;
  bit seen;
  int first_dvalid_edge;

  initial begin
    $display("conversion bench");

    // Check the first word after reset
    begin_case("first_dvalid_after_one_frame");
    apply_input(code_centre(700));
    frame_check = 1'b1;
    reset_dut();
    wait_dvalid(seen);
    first_dvalid_edge = edges;
    check(seen, "no dvalid after reset");
    check(first_dvalid_edge == 17, $sformatf("first dvalid at edge %0d", first_dvalid_edge));
    check(data == 10'd700, $sformatf("first code %0d", data));
    end_case();

    // Convert known inputs
    begin_case("codes_of_known_inputs");
    foreach (centres[i])
      inputs.push_back(code_centre(centres[i]));
    foreach (extremes[i])
      inputs.push_back(extremes[i]);
    foreach (inputs[i]) begin
      convert(inputs[i], code, seen);
      expected = ideal_code(inputs[i]);
      check(seen, $sformatf("no dvalid for input %f", inputs[i]));
      check(code == expected, $sformatf("input %f V gave %0d, expected %0d", inputs[i], code, expected));
      $display("  input %9.6f V  code %4d  expected %4d", inputs[i], code, expected);
    end
    end_case();

    // Check the frame monitor itself ran
    begin_case("frame_levels");
    check(frame_checks > 16 * 20 * 8, $sformatf("only %0d frame checks", frame_checks));
    check(frame_failures == 0, $sformatf("%0d frame mismatches", frame_failures));
    end_case();

    frame_check = 1'b0;
    $display("bench done: %0d failures", total_failures);
    $finish;
  end

endmodule
