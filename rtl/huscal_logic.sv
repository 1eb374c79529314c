// Logic of the huscal macro

module huscal_logic #(
    parameter logic [19:0] PAIRS_LOG2   = {4'd4, 4'd4, 4'd5, 4'd6, 4'd6},
    parameter int          START_CYCLES = 160
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trim_mode,
    input  logic [24:0] trim_in,
    input  logic        dout,
    output logic        smp,
    output logic        rst,
    output logic        hold,
    output logic        pre,
    output logic        clkc,
    output logic [10:0] dp,
    output logic [10:0] dn,
    output logic [19:0] calp,
    output logic [19:0] caln,
    output logic [19:0] selp,
    output logic [19:0] seln,
    output logic [2:0]  dth,
    output logic [9:0]  data,
    output logic        dvalid,
    output logic [24:0] trim_out,
    output logic        trim_done
);

  logic        meas;
  logic        trimming;
  logic [2:0]  meas_sel;
  logic [2:0]  meas_dither;
  logic        meas_done;
  logic [5:0]  meas_diff;
  logic [24:0] trim_code;
  logic [24:0] frame_code;
  logic [24:0] cal_code;
  logic        frame_start;
  logic [19:0] selp_next, seln_next;

  // Find the edge that ends cycle 15
  // PRE and RST are both high in cycle 15 alone. Both are low in reset, and the first edge after it starts a cycle
  // 15, so the first frame after reset takes TRIM_IN at the end of its cycle 15 like any other.
  assign frame_start = pre && rst;

  // Decode each capacitor's sign into the side that samples
  always_comb
    for (int j = 0; j < 5; j++) begin
      selp_next[4*j +: 4] = trim_in[5*j + 4] ? 4'd0 : trim_in[5*j +: 4];
      seln_next[4*j +: 4] = trim_in[5*j + 4] ? trim_in[5*j +: 4] : 4'd0;
    end

  // Register TRIM_IN and SEL as each frame starts
  // The codes change at edge 0. Every cal output stays low from edge 15 until the MSB trial at edge 4, so a
  // conversion never sees the codes change, and SEL changes only as SMP rises. Trim mode and a measurement clear
  // SEL at once, so that no cal plate samples in them, and SEL returns at the next frame start.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      frame_code <= 25'd0;
      selp       <= 20'd0;
      seln       <= 20'd0;
    end else begin
      if (frame_start)
        frame_code <= trim_in;
      if (trimming || meas) begin
        selp <= 20'd0;
        seln <= 20'd0;
      end else if (frame_start) begin
        selp <= selp_next;
        seln <= seln_next;
      end
    end
  end

  // Measure with the sequencer's codes, convert with TRIM_IN
  assign cal_code = meas ? trim_code : frame_code;

  // Frame, SAR register and measurement engine
  // The engine's single-pair results are left open, since the sequencer combines the differences itself.
  /* verilator lint_off PINCONNECTEMPTY */
  sar_ctrl control (
      .clk       (clk),
      .rst_n     (rst_n),
      .meas      (meas),
      .meas_sel  (meas_sel),
      .dither    (meas_dither),
      .dout      (dout),
      .cal_code  (cal_code),
      .smp       (smp),
      .rst       (rst),
      .hold      (hold),
      .pre       (pre),
      .clkc      (clkc),
      .dp        (dp),
      .dn        (dn),
      .calp      (calp),
      .caln      (caln),
      .dth       (dth),
      .data      (data),
      .dvalid    (dvalid),
      .raw_a     (),
      .raw_b     (),
      .meas_diff (meas_diff),
      .meas_code (),
      .meas_done (meas_done)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // Trim walk from C5 up to C9
  trim_seq #(
      .PAIRS_LOG2   (PAIRS_LOG2),
      .START_CYCLES (START_CYCLES)
  ) sequencer (
      .clk         (clk),
      .rst_n       (rst_n),
      .trim_mode   (trim_mode),
      .meas_done   (meas_done),
      .meas_diff   (meas_diff),
      .meas        (meas),
      .meas_sel    (meas_sel),
      .meas_dither (meas_dither),
      .cal_code    (trim_code),
      .trim_out    (trim_out),
      .trim_done   (trim_done),
      .trimming    (trimming)
  );

endmodule
