// Reset test of the logic top

`timescale 1ns / 1ps

module reset_tb;

  `include "logic_harness.svh"

  // Gather every output bit
  localparam int OUTPUT_BITS = 147;
  wire [OUTPUT_BITS-1:0] outputs = {dth, seln, selp, trim_done, trim_out, dvalid, data, caln, calp, dn, dp, clkc, pre,
                                    hold, rst, smp};

  logic [OUTPUT_BITS-1:0] unknown = '0;
  int samples = 0;

  // Sample every quarter period once reset is asserted
  initial begin
    #2;
    forever begin
      for (int i = 0; i < OUTPUT_BITS; i++)
        if ($isunknown(outputs[i])) unknown[i] = 1'b1;
      samples++;
      #(PERIOD / 4);
    end
  end

  int cycles;

  initial begin
    $display("reset test");
    apply_input(0.3);
    trim_in = {5'b0_0011, 5'b1_0101, 5'b0_1001, 5'b1_1100, 5'b0_1111};
    model.error_n[6] = 0.5;
    model.error_p[10] = -0.75;
    #1 rst_n = 1'b0;
    repeat (6) @(posedge clk);
    $display("  reset held for 6 cycles");
    @(negedge clk);
    rst_n = 1'b1;

    // Run conversions, a whole trim and a reset in the middle of a conversion
    repeat (40) @(posedge clk);
    $display("  2 conversions run, data %0d", data);
    trim_mode = 1'b1;
    cycles = 0;
    while (!trim_done && cycles < 12000) begin
      @(posedge clk);
      cycles++;
    end
    $display("  trim run for %0d cycles, trim_done %b, trim_out %h", cycles, trim_done, trim_out);
    trim_mode = 1'b0;
    repeat (24) @(posedge clk);
    #7 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (40) @(posedge clk);
    $display("  conversions after the reset, data %0d", data);

    // Reset in the middle of a trim
    trim_mode = 1'b1;
    repeat (400) @(posedge clk);
    #7 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    trim_mode = 1'b0;
    repeat (40) @(posedge clk);
    $display("  reset in the middle of a trim, data %0d", data);

    $display("  %0d samples of %0d output bits", samples, OUTPUT_BITS);
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (unknown[i]) $display("  output bit %0d was unknown", i);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
