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
