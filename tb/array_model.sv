// Behavioural capacitor array and comparator

`timescale 1ns / 1ps

module array_model (
    input  logic        smp,
    input  logic        rst,
    input  logic        hold,
    input  logic        pre,
    input  logic        clkc,
    input  logic [10:0] dp,
    input  logic [10:0] dn,
    input  logic [19:0] calp,
    input  logic [19:0] caln,
    input  logic [2:0]  dth,
    output logic        dout
);

  localparam real VREF = 1.0;
  localparam real VCM = 0.6;
  localparam real PARASITIC = 20.0;

  // Bench settings, in volts and units
  real vinp = 0.5;
  real vinn = 0.5;
  real offset_mv = 0.0;
  real error_p[0:10];
  real error_n[0:10];

  // Top-plate state
  real charge_p = 0.0;
  real charge_n = 0.0;
  real xp = VCM;
  real xn = VCM;

  function automatic real main_weight(input int k);
    return (k == 0) ? 1.0 : real'(1 << (k - 1));
  endfunction

  function automatic real cal_weight(input int b);
    return 0.5 * real'(1 << b);
  endfunction

  // Dither plates of the P side, an eighth, a quarter and a half of a cal unit
  function automatic real dither_weight(input int b);
    return cal_weight(0) * real'(1 << b) / 8.0;
  endfunction

  function automatic real bottom(input logic bit_value, input real vin);
    if (smp) return vin;
    if (pre) return VREF;
    if (hold) return bit_value ? VREF : 0.0;
    return 0.0;
  endfunction

  // Sum the capacitance of one side
  function automatic real total(input logic side_n);
    real sum = PARASITIC;
    for (int k = 0; k <= 10; k++)
      sum += main_weight(k) + (side_n ? error_n[k] : error_p[k]);
    for (int b = 0; b < 20; b++)
      sum += cal_weight(b % 4);
    if (!side_n)
      for (int b = 0; b < 3; b++)
        sum += dither_weight(b);
    return sum;
  endfunction

  // Sum capacitance times bottom-plate voltage of one side
  function automatic real weighted(input logic side_n);
    real sum = 0.0;
    for (int k = 0; k <= 10; k++) begin
      if (side_n)
        sum += (main_weight(k) + error_n[k]) * bottom(dn[k], vinn);
      else
        sum += (main_weight(k) + error_p[k]) * bottom(dp[k], vinp);
    end
    for (int b = 0; b < 20; b++)
      sum += cal_weight(b % 4) * ((side_n ? caln[b] : calp[b]) ? VREF : 0.0);
    if (!side_n)
      for (int b = 0; b < 3; b++)
        sum += dither_weight(b) * (dth[b] ? VREF : 0.0);
    return sum;
  endfunction

  initial begin
    for (int k = 0; k <= 10; k++) begin
      error_p[k] = 0.0;
      error_n[k] = 0.0;
    end
    dout = 1'b0;
  end

  // Hold the top-plate charge while the reset is closed
  always @(rst or smp or hold or pre or dp or dn or calp or caln or dth or vinp or vinn) begin
    if (rst) begin
      charge_p = VCM * total(1'b0) - weighted(1'b0);
      charge_n = VCM * total(1'b1) - weighted(1'b1);
      xp = VCM;
      xn = VCM;
    end else begin
      xp = (charge_p + weighted(1'b0)) / total(1'b0);
      xn = (charge_n + weighted(1'b1)) / total(1'b1);
    end
  end

  // Decide on the comparator clock
  // An exact tie reads high, as the floor of both the output code and the role search counts it. The sums give
  // exact ties, for example a whole unit of C9 error at the trial of two cal units.
  always @(posedge clkc) begin
    #0.5;
    dout = (xn - xp + offset_mv * 1.0e-3) >= 0.0;
  end

endmodule
