// Bench harness of the logic top

  localparam real PERIOD = 62.5;

  logic        clk = 1'b0;
  logic        rst_n;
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

  huscal_logic dut (.*);
  array_model model (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Case bookkeeping
  int case_failures = 0;
  int total_failures = 0;
  string case_name = "";

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    $display("running %s", name);
  endtask

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      case_failures++;
      if (case_failures <= 10)
        $display("  mismatch in %s at %0.1f ns: %s", case_name, $realtime, message);
    end
  endtask

  task automatic end_case();
    if (case_failures == 0)
      $display("case %s: pass", case_name);
    else
      $display("case %s: fail (%0d mismatches)", case_name, case_failures);
    total_failures += case_failures;
  endtask

  // Stop a bench that runs past its cycle bound
  // The bound is about four times the longest bench. A bench stopped here never prints its done line.
  localparam int WATCHDOG_CYCLES = 170000;
  int cycles_run = 0;

  always @(posedge clk) begin
    cycles_run++;
    if (cycles_run >= WATCHDOG_CYCLES) begin
      if (case_name == "")
        case_name = "watchdog";
      $display("case %s: fail (stopped by the watchdog)", case_name);
      $display("watchdog: stopped after %0d clock cycles", cycles_run);
      $finish;
    end
  end

  // Count rising edges since reset release
  int edges = 0;
  always @(posedge clk)
    if (rst_n) edges++;

  task automatic reset_dut();
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    edges = 0;
    rst_n = 1'b1;
  endtask

  // Set a differential input in volts around 0.5 V
  task automatic apply_input(input real differential);
    model.vinp = 0.5 + differential / 2.0;
    model.vinn = 0.5 - differential / 2.0;
  endtask

  function automatic real code_centre(input int code);
    return (real'(code) + 0.5) / 512.0 - 1.0;
  endfunction

  // Wait for the next data word, within two frames
  task automatic wait_dvalid(output bit seen);
    seen = 1'b0;
    repeat (40) begin
      @(posedge clk);
      #1;
      if (dvalid) begin
        seen = 1'b1;
        return;
      end
    end
  endtask

  // Convert one input and return the code
  task automatic convert(input real differential, output int code, output bit seen);
    wait_dvalid(seen);
    apply_input(differential);
    if (seen) wait_dvalid(seen);
    code = data;
  endtask

  function automatic int trim_value(input logic [4:0] value);
    return value[4] ? -int'(value[3:0]) : int'(value[3:0]);
  endfunction

  function automatic logic [4:0] trim_bits(input int value);
    int magnitude = (value < 0) ? -value : value;
    if (magnitude > 15) magnitude = 15;
    return {value < 0, 4'(magnitude)};
  endfunction
