// Cosimulation view of huscal_logic

module huscal_cosim (
    input  logic [28:0] inputs,
    output logic [21:0] outputs_5,
    output logic [24:0] outputs_4,
    output logic [24:0] outputs_3,
    output logic [24:0] outputs_2,
    output logic [24:0] outputs_1,
    output logic [24:0] outputs_0
);

  logic [146:0] outputs;

  huscal_logic logic_top (
      .clk       (inputs[0]),
      .rst_n     (inputs[1]),
      .trim_mode (inputs[2]),
      .dout      (inputs[3]),
      .trim_in   (inputs[28:4]),
      .smp       (outputs[0]),
      .rst       (outputs[1]),
      .hold      (outputs[2]),
      .pre       (outputs[3]),
      .clkc      (outputs[4]),
      .dp        (outputs[15:5]),
      .dn        (outputs[26:16]),
      .calp      (outputs[46:27]),
      .caln      (outputs[66:47]),
      .data      (outputs[76:67]),
      .dvalid    (outputs[77]),
      .trim_out  (outputs[102:78]),
      .trim_done (outputs[103]),
      .selp      (outputs[123:104]),
      .seln      (outputs[143:124]),
      .dth       (outputs[146:144])
  );

  // Split the output vector into words that the d_cosim shim can scan
  // The shim tests output bits with a 32-bit int mask, so a port wider than 32 bits does not build.
  assign outputs_5 = outputs[146:125];
  assign outputs_4 = outputs[124:100];
  assign outputs_3 = outputs[99:75];
  assign outputs_2 = outputs[74:50];
  assign outputs_1 = outputs[49:25];
  assign outputs_0 = outputs[24:0];

endmodule
