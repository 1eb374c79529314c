// Logic around the real-number model

`timescale 1ns / 1ps

module model_run;

  localparam real PERIOD = 62.5;
  localparam real COMMON_MODE = 0.5;
  localparam int  FRAME_CYCLES = 16;
  localparam int  SAMPLE_EDGE = 3;
  localparam int  RESET_CYCLES = 3;
  localparam int  FRAME_BOUND = 3 * FRAME_CYCLES;
  localparam int  TRIM_BOUND = 16000;
  localparam int  MAX_POINTS = 65536;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        trim_mode = 1'b0;
  logic [24:0] trim_in = 25'd0;
  logic        dout;
  logic        smp, rst, hold, pre, clkc;
  logic [10:0] dp, dn;
  logic [19:0] calp, caln;
  logic [19:0] selp, seln;
  logic [2:0]  dth;
  logic [9:0]  data;
  logic        dvalid;
  logic [24:0] trim_out;
  logic        trim_done;
  real         vinp = COMMON_MODE;
  real         vinn = COMMON_MODE;

  huscal_logic control (.*);

  huscal_model core (
      .smp  (smp),
      .rst  (rst),
      .hold (hold),
      .pre  (pre),
      .clkc (clkc),
      .dp   (dp),
      .dn   (dn),
      .calp (calp),
      .caln (caln),
      .selp (selp),
      .seln (seln),
      .dth  (dth),
      .vinp (vinp),
      .vinn (vinn),
      .dout (dout)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Count cycles and stop a run past its deadline
  longint cycles = 0;
  longint deadline = FRAME_BOUND;
  string  waiting_for = "reset";

  always @(posedge clk) begin
    cycles++;
    if (cycles > deadline) begin
      $display("watchdog: no %s within its bound, stopped after %0d clock cycles", waiting_for, cycles);
      $fatal(1, "watchdog");
    end
  end

  task automatic allow(input longint bound, input string what);
    deadline = cycles + bound;
    waiting_for = what;
  endtask

  // Results
  int          out_file;
  int          conversions = 0;
  logic [24:0] recorded = 25'd0;
  bit          trimmed = 1'b0;

  task automatic apply_input(input real differential);
    vinp = COMMON_MODE + differential / 2.0;
    vinn = COMMON_MODE - differential / 2.0;
  endtask

  // Convert one frame
  // A sine sets each frame's input to its value at that frame's sampling instant, held from the tracking start. The
  // plates track through a first-order lag, which turns a moving sine into the same sine delayed by track_tau; no
  // SNDR sees that delay, and a held input lets the residue compare the code with the level that was sampled. The
  // residue is read from X at the edge that ends cycle 14, before the logic moves the plates.
  task automatic convert_frame(input bit follow, input real level, input real amplitude, input real omega,
                               inout real origin, output real start);
    real sampled_level;
    real residue_x;
    real measured;
    real called;
    real lsb;

    allow(FRAME_BOUND, "frame start");
    @(posedge smp);
    start = $realtime;
    allow(FRAME_BOUND, "end of frame");
    if (follow) begin
      if (origin < 0.0) origin = start + SAMPLE_EDGE * PERIOD;
      sampled_level = amplitude * $sin(omega * (start + SAMPLE_EDGE * PERIOD - origin));
    end else begin
      sampled_level = level;
    end
    apply_input(sampled_level);

    // Check the sampling instant, then wait for the end of cycle 14
    @(negedge rst);
    if ($realtime != start + SAMPLE_EDGE * PERIOD) $fatal(1, "RST fell at %0.3f ns, not at edge 3", $realtime);
    repeat (FRAME_CYCLES - 1 - SAMPLE_EDGE) @(posedge clk);

    core.refresh();
    residue_x = core.xp - core.xn;
    #1;
    if (dvalid !== 1'b1 || $isunknown(data))
      $fatal(1, "no DVALID at the end of the frame that started at %0.1f ns", start);

    // Refer the residue to the input and take off what the code calls for
    lsb = 2.0 * core.vref / 1024.0;
    measured = -residue_x / core.input_gain;
    called = sampled_level - (real'(data) - 512.0) * lsb;
    $fdisplay(out_file, "code %0d %.6f", data, (measured - called) / lsb);
    conversions++;
  endtask

  // Job commands

  task automatic whole(input string token, output bit valid, output longint value);
    real parsed;
    valid = huscal_text::is_number(token);
    parsed = huscal_text::number(token);
    for (int i = 0; i < token.len(); i++)
      if (token[i] < "0" || token[i] > "9") valid = 1'b0;
    value = valid ? longint'(parsed) : 0;
  endtask

  // Trim, record TRIM_OUT and the rising edges from TRIM_MODE to TRIM_DONE, and leave trim mode
  // TRIM_MODE stays low for a few cycles afterwards, so that its synchroniser sees the next trim rise.
  task automatic run_trim();
    longint raised;
    allow(TRIM_BOUND, "TRIM_DONE");
    trim_mode = 1'b1;
    raised = cycles;
    @(posedge trim_done);
    #1;
    if ($isunknown(trim_out)) $fatal(1, "TRIM_OUT is unknown");
    recorded = trim_out;
    trimmed = 1'b1;
    $fdisplay(out_file, "trim_out %0d", recorded);
    $fdisplay(out_file, "trim_cycles %0d", cycles - raised);
    trim_mode = 1'b0;
    repeat (4) @(posedge clk);
  endtask

  // Change the cal codes between frames
  // TRIM_IN is taken as a frame starts, so the frame in progress ends before the next conversion counts.
  task automatic set_codes(input logic [24:0] word);
    trim_in = word;
    allow(FRAME_BOUND, "DVALID after a code change");
    @(posedge dvalid);
    #1;
  endtask

  task automatic run_sine(input real amplitude, input longint periods, input longint points);
    real omega;
    real origin;
    real start;
    omega = 2.0 * 3.14159265358979323846 * real'(periods) / (real'(points) * FRAME_CYCLES * PERIOD);
    origin = -1.0;
    for (longint n = 0; n < points; n++) begin
      convert_frame(1'b1, 0.0, amplitude, omega, origin, start);
      if (start != origin - SAMPLE_EDGE * PERIOD + real'(n) * FRAME_CYCLES * PERIOD)
        $fatal(1, "sine frame %0d started at %0.1f ns, not one frame after the last", n, start);
    end
  endtask

  // Run the job
  string  params_path, job_path, out_path;
  string  line, command, first_field, second_field, third_field;
  int     job_file;
  int     fields;
  int     line_number = 0;
  real    no_origin;
  bit     first_valid, second_valid, third_valid;
  real    amplitude;
  real    level;
  real    start;
  longint periods;
  longint points;
  longint word;

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "give +params=FILE");
    if (!$value$plusargs("job=%s", job_path)) $fatal(1, "give +job=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "give +out=FILE");
    core.load(params_path);
    job_file = $fopen(job_path, "r");
    if (job_file == 0) $fatal(1, "cannot open job %s", job_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "cannot write %s", out_path);

    // Hold reset over a few rising edges
    repeat (RESET_CYCLES) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    while (!$feof(job_file)) begin
      line = "";
      if ($fgets(line, job_file) == 0) break;
      line_number++;
      command = "";
      fields = huscal_text::word_count(line);
      if (fields == 0) continue;
      command = huscal_text::word(line, 0);
      first_field = huscal_text::word(line, 1);
      second_field = huscal_text::word(line, 2);
      third_field = huscal_text::word(line, 3);
      $display("job line %0d: %s at cycle %0d", line_number, command, cycles);

      // Read the numbers that the command takes
      first_valid = 1'b1;
      second_valid = 1'b1;
      third_valid = 1'b1;
      if (command == "trim_in") whole(first_field, first_valid, word);
      if (command == "convert") begin
        first_valid = huscal_text::is_number(first_field);
        level = huscal_text::number(first_field);
      end
      if (command == "sine") begin
        first_valid = huscal_text::is_number(first_field);
        amplitude = huscal_text::number(first_field);
        whole(second_field, second_valid, periods);
        whole(third_field, third_valid, points);
      end
      if (!(first_valid && second_valid && third_valid))
        $fatal(1, "job line %0d has a garbled number: %s", line_number, line);

      if (command == "trim" && fields == 1) begin
        run_trim();
      end else if (command == "trim_in" && fields == 2 && word < (1 << 25)) begin
        set_codes(25'(word));
      end else if (command == "use_trim" && fields == 1) begin
        if (!trimmed) $fatal(1, "job line %0d: use_trim before any trim", line_number);
        set_codes(recorded);
      end else if (command == "convert" && fields == 2) begin
        no_origin = -1.0;
        convert_frame(1'b0, level, 0.0, 0.0, no_origin, start);
      end else if (command == "sine" && fields == 4 && points >= 1 && points <= MAX_POINTS) begin
        run_sine(amplitude, periods, points);
      end else begin
        $fatal(1, "job line %0d is garbled: %s", line_number, line);
      end
    end
    $fclose(job_file);

    $fdisplay(out_file, "cycles %0d", cycles);
    $fdisplay(out_file, "done");
    $fclose(out_file);
    $display("model run done: %0d conversions in %0d clock cycles", conversions, cycles);
    $finish;
  end

endmodule
