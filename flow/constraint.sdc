# huscal logic constraints

# Clock
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Comparator decision
# DOUT is launched by the falling edge, since CLKC fires the comparator in the low phase. The comparator decides
# within 8 ns of the edge and its SR latch holds DOUT through the reset phase, so DOUT is given 10 ns.
set_input_delay -clock clk -clock_fall -max 10 [get_ports dout]
set_input_delay -clock clk -clock_fall -min 0 [get_ports dout]

# Analog core drive
# The DAC settles in the rest of the high phase, so these must be valid 5 ns after the rising edge.
set core_outputs [get_ports {smp rst hold pre dp[*] dn[*] calp[*] caln[*] selp[*] seln[*] dth[*]}]
set_output_delay -clock clk -max [expr {$clk_period - 5}] $core_outputs
set_output_delay -clock clk -min 0 $core_outputs

# Comparator clock
# CLKC is CLK inverted and gated by a register, and the comparator takes it as its clock. Its path from CLK is held
# to 2 ns, which with the comparator's 8 ns fits the 10 ns that DOUT is given.
set_max_delay 2 -from [get_ports clk] -to [get_ports clkc]

# The gate's enable must settle before the falling edge, or it could clip a CLKC pulse.
set_max_delay [expr {$clk_period / 2}] -to [get_ports clkc]

# Chip-side outputs
# The chip's logic samples them at the next rising edge. Leave it a fifth of the period for its wiring and setup.
set chip_outputs [get_ports {data[*] dvalid trim_out[*] trim_done}]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $chip_outputs
set_output_delay -clock clk -min 0 $chip_outputs

# Tester pins
# RST_N, TRIM_MODE and TRIM_IN are quasi-static tester pins, set before a trim or a run of conversions and not in step
# with CLK. Half a period of input delay bounds their paths inside the logic to the other half.
set tester_inputs [get_ports {rst_n trim_mode trim_in[*]}]
set_input_delay -clock clk -max [expr {$clk_period / 2}] $tester_inputs
set_input_delay -clock clk -min [expr {$clk_period / 2}] $tester_inputs
