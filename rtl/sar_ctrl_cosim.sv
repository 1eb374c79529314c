// Cosimulation view of sar_ctrl

module sar_ctrl_cosim (
    input  logic [31:0] inputs,
    output logic [24:0] outputs_3,
    output logic [24:0] outputs_2,
    output logic [24:0] outputs_1,
    output logic [24:0] outputs_0
);

  logic [99:0] outputs;

  // Measure without dither
  // The MSB trim bench measures C9 in single pairs without dither, so the dither input stays at 0 and DTH is left
  // open.
  /* verilator lint_off PINCONNECTEMPTY */
  sar_ctrl control (
      .clk       (inputs[0]),
      .rst_n     (inputs[1]),
      .meas      (inputs[2]),
      .meas_sel  (inputs[5:3]),
      .dither    (3'd0),
      .dout      (inputs[6]),
      .cal_code  (inputs[31:7]),
      .smp       (outputs[0]),
      .rst       (outputs[1]),
      .hold      (outputs[2]),
      .pre       (outputs[3]),
      .clkc      (outputs[4]),
      .dp        (outputs[15:5]),
      .dn        (outputs[26:16]),
      .calp      (outputs[46:27]),
      .caln      (outputs[66:47]),
      .dth       (),
      .data      (outputs[76:67]),
      .dvalid    (outputs[77]),
      .raw_a     (outputs[82:78]),
      .raw_b     (outputs[87:83]),
      .meas_diff (outputs[93:88]),
      .meas_code (outputs[98:94]),
      .meas_done (outputs[99])
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // Split the output vector into words that the d_cosim shim can scan
  // The shim tests output bits with a 32-bit int mask, so a port wider than 32 bits does not build.
  assign outputs_3 = outputs[99:75];
  assign outputs_2 = outputs[74:50];
  assign outputs_1 = outputs[49:25];
  assign outputs_0 = outputs[24:0];

endmodule
