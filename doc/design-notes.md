# Design notes

These are the failures met while building huscal, each with its cause and the fix that went in.

## Cosimulation library wider than 32 bits

The first wrapper of sar_ctrl had one output vector of 100 bits, and `ngspice vlnggen` could not build a library from
it, because its shim tests the output bits of each port with a 32-bit mask. The wrapper now splits the outputs into four 25-bit ports (`outputs_3` down to `outputs_0`), and `rtl/build_cosim.sh`
checks the port list in the generated headers before it accepts the library.

## vlnggen reports success after a failed compile

`ngspice vlnggen` exits with 0 when Verilator stops on an error, and it names the library after the first argument
that ends in `.v`. A broken RTL change therefore left the previous library in place. The build script now starts in an
empty folder, compiles one `.v` file that includes the SystemVerilog sources, and fails when no library was written.

## Role results that stop one step short

Each role's search of the measurement engine truncates toward zero. When C9's error lies exactly on a whole unit, the
code comes out one cal LSB short of the code computed from the capacitances. The measurement testbench keeps this as
the listed miss `c9_whole_unit_exact`; the msb_code_on_chip row allows 1 cal LSB, so the row still holds.

## A node named after a kit parameter

The msb_trim bench first named the engine's role-B result nodes `rb4` to `rb0`. The kit's HBT model file declares a
global parameter `rb0`, and ngspice replaced the node name with the parameter, so `v(rb0)` did not exist and the run
stopped. The nodes are now `rawa` and `rawb`, and no node name of the benches matches a parameter of the kit.

## Capacitor names cut short by `show`

The first msb_trim bench read each unit's capacitance with `show c`, which prints names of at most 21 characters. The
names of the array's units are longer, so they could not be matched to their capacitors. The bench now adds up
`@c...[capacitance]` with `let`, by the full name of each unit.

## Registers that missed their reset in cosimulation

The first converter run at tt released RST_N at 20 ns, before the first rising clock edge, and DVALID came one cycle
early, so the bench read no valid word. The cosimulated registers take their reset values only on an event of the
asynchronous reset or the clock, and RST_N was low from the start with no edge while it was low. The registers
therefore began at zero and the frame started one cycle ahead. On silicon the reset acts on its level. The benches now
hold RST_N low over two rising edges of CLK, and the datasheet asks for the same.

## Code-dependent error from unequal plate drivers

The converter at tt (signoff sim, schematic) then gave codes one low at the bottom of the pattern and one high at the
top: code_error_lsb 1.125 and gain_lsb 2.57 against the row's 1 LSB. When the comparator clock rises, the preamplifier
tail pulls both top plates down by about 8 mV. The C9 plate at VSS recovered through its NMOS (about 1.5 kohm) and the
one at VREF through a PMOS of about 2.5 kohm, so the common-mode kick turned into a differential error of about 1.5 mV,
whose sign follows the code. Every plate driver now has its PMOS 3.5 times as wide as its NMOS, which matches the two
resistances at tt (705 ohm and 2.67 kohm for a 1 um device, from an ngspice operating point of each at the plate
voltages), and the C9 NMOS is four times wider than before. The next run at tt gave
every code of the pattern exactly (code_error_lsb 0).

## Operating point that never settled

The converter at ff_hot ran past the bench's 35-minute limit, where tt took 10 minutes and ss_cold 13. A 10 ns run of
the same deck showed why: the first Newton solve of the operating point failed, gmin and source stepping failed after
it, and each fallback transient operating point was followed by another, 35 of them in the first minute, as the loop
between the analog solve and the cosimulated logic started over each time. `itl1=500` in the sign-off options cured
that deck (24 seconds in place of more than 600), but the first whole CI run then hung in the same way on the second
mismatch sample of msb_trim, which had run without the option. The converter and msb_trim benches therefore no longer
solve an operating point. They start the transient with `uic` from the reset state (supplies, VCM at 0.6 VDD, the top
plates at VCM, the comparator's SR latch low), and the rest of the circuit settles during the two reset cycles. The
20 ns start of that sample then took 3 seconds, against more than 300 with the operating point.
