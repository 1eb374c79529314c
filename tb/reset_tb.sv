// Reset test of the SAR register

`timescale 1ns / 1ps

module reset_tb;

  `include "harness.svh"

  // Gather every output bit
  wire [99:0] outputs = {meas_done, meas_code, meas_diff, raw_b, raw_a, dvalid, data,
                         caln, calp, dn, dp, clkc, pre, hold, rst, smp};

  logic [99:0] unknown = '0;
  int samples = 0;

  // Sample every quarter period once reset is asserted
  initial begin
    #2;
    forever begin
      for (int i = 0; i < 100; i++)
        if ($isunknown(outputs[i])) unknown[i] = 1'b1;
      samples++;
      #(PERIOD / 4);
    end
  end

  initial begin
    $display("reset test");
    apply_input(0.3);
    #1 rst_n = 1'b0;
    repeat (6) @(posedge clk);
    $display("  reset held for 6 cycles");
    @(negedge clk);
    rst_n = 1'b1;

    // Run conversions, a measurement and a second reset
    repeat (40) @(posedge clk);
    $display("  2 conversions run, data %0d", data);
    meas_sel = 3'd4;
    meas = 1'b1;
    repeat (24) @(posedge clk);
    $display("  measurement run, meas_done %b", meas_done);
    meas = 1'b0;
    repeat (8) @(posedge clk);
    #7 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (20) @(posedge clk);

    $display("  %0d samples of 100 output bits", samples);
    for (int i = 0; i < 100; i++)
      if (unknown[i]) $display("  output bit %0d was unknown", i);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
