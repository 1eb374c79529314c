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

Each role's search of the measurement engine first truncated toward zero. The positive side gave the floor of the
residue and the negative side its ceiling, so the fractions of the two roles were lost in opposite directions and
(B - A) / 2 lost up to one cal LSB. The first mismatch sample of msb_trim computed a C9 code of +1.72 cal LSB and got
raw A -1, raw B +1 and the code 1. In measure_tb a whole unit of C9 error came out one step short (code -1 against
-2), which was kept as the listed miss `c9_whole_unit_exact`.

The negative side searches the largest N-side count k that still leaves the residue below zero, so its floor is
-(k + 1). It now reports the one's complement of k in place of -k. Both signs then give floor(residue), and a raw
result runs from -16 to 15 in the same 5-bit two's complement. B - A keeps its half step on meas_diff for the trim
sequencer, and meas_code saturates at 15 when the difference reaches 31. The floor reads a tie as high. The
behavioural comparator of the Icarus benches read an exact tie low, and the model's sums give exact ties (a whole
unit of C9 error meets one at the trial of two cal units), so it now reads a tie high, as the floor of the output
code also needs. measure_tb reads each role's residue from the model at the sign decision and checks both raw
results of every measurement against its floor. `c9_whole_unit_exact` now passes.

Runs:

- `make test-logic`: 21 passed, 0 failed (measure_tb 10 cases, every one pass, including `c9_whole_unit_exact`;
  synthesis 593 cells, 0 latch types; the old logic gave 570 cells).
- `make cosim`, then `bash tb/cosim_test.sh`: 22 checks, 0 failures, with raw_a 5, raw_b 28, meas_diff 55 and
  meas_code 21.
- The new measure_tb against the old search (a failure, as intended), from /work/main:
  `cp rtl/sar_ctrl.sv /tmp/rtl_mut/trunc.sv`,
  `sed -i "s/search_signed = {search_negative, search_result ^ {4{search_negative}}};/search_signed = search_negative ? -{1'b0, search_result} : {1'b0, search_result};/" /tmp/rtl_mut/trunc.sv`,
  `iverilog -g2012 -Wno-timescale -I tb -o build/rtl/m.vvp tb/array_model.sv /tmp/rtl_mut/trunc.sv tb/measure_tb.sv`,
  `vvp -n build/rtl/m.vvp`: 35 failures in 6 cases (c9_error_alone 4, c9_fractional_errors 19,
  c9_computed_plus_1_72 2, offset_and_c9_error 2, c5_n_heavy_in_order 5, mixed_errors_in_order 3).

## Bench limits counted in cycles

The logic scripts stopped vvp, ngspice and yosys after 300 or 600 seconds, so a slow machine could fail a bench that
was right and a fast one could hide a bench that looped. Every Icarus bench now stops itself after 5000 clock cycles
by a watchdog in tb/harness.svh, about four times the longest bench (drive_rule_tb, about 1150 cycles). It prints the
running case as failed and a `watchdog:` line, and run_tests.sh and reset_test.sh count that bench as failed. The
cosimulation map is bounded by its own tran stop time of 7400 ns, and yosys runs without a limit. A copy of the tree
with the bound set to 500 cycles (`bash /tmp/rtl_mut/tree/tb/run_tests.sh`) failed conversion_tb, drive_rule_tb and
measure_tb by their watchdogs and passed reset_test: 4 passed, 3 failed.

One trap on the way: Icarus 13 refuses a ternary that mixes a string literal with a string variable ("Data types bool
and string of ternary do not match"), so the watchdog picks its case name with an if.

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

## Benches that converted while VCM was still rising

The first cut's converter and trim benches set VCM with `.ic` and started with uic. The kit's MIM puts 55 mohm in
series with its core, so the core node, which `.ic` does not name, held 0 V, and VCM started from there. At tt the
pattern converted while VCM rose from 0.48 V to 0.70 V, and XN went down to -0.12 V in the first frame. The divider's
Thevenin resistance of 86 kohm and its 9.6 pF gave a time constant near 0.8 us.

Every bench that runs the whole core now starts from power-up: VDD and VREF ramp from 0 V in 100 ns, every node
starts at 0 V with uic, and RST_N rises after three clock edges. The converter converts its first level in three
warm-up frames, prints VCM at every sampling instant, and the row `vcm_settled` holds VCM's drift over the pattern to
5 mV. The divider's segments are four times as wide, so its Thevenin resistance is about 22 kohm and VCM settles with a
time constant near 0.2 us. The string now draws about 13 uA at 1.2 V, which costs 12 uW of the 100 uW allowed. The
time from power-up to the first settled code is reported as `startup_us`.

## Reset switches that never closed after power-up

The first power-up run of msb_trim read raw results that made no sense (sample 2: raw A -9, raw B -2, code 4, against
a computed -1.4). Saved waveforms showed X at 0.47 V through role A's reset while VCM stood at 0.72 V: the X and K reset
switches were open. Their bootstrapped gate takes its charge from a capacitor that charges only while RST is low, and
sar_ctrl held RST high through reset, so from power-up that capacitor never charged. In conversion the same happened
to the first frame after reset. RST is now low in reset (the plates are still precharged to VREF), and it first
rises at the first edge after the release, which starts a whole cycle 15 before the first frame, or at the first role
of a measurement, with the bootstrap charged.

## Trim roles at two common modes

With the reset switches working, msb_trim still read VCM 0.652 V at role A's reset release and 0.696 V at role B's.
Entering role A's preset moves every plate with RST on, and the charge that the top plates draw through the reset
switches pulls VCM down by about 0.1 V; role B's preset moves no plate. The comparator's offset differs between the
two common modes, and half the difference stays in (B - A) / 2. The engine now holds role A's preset for 32 cycles
(2 us, about ten time constants of VCM) after it enters a measurement. msb_trim then read 0.7193 V and 0.7173 V at the
two releases at tt, and the code gaps of its two mismatch samples fell from 0.12 and 0.60 to 0.12 and 0.40 cal LSB
(`signoff sim signoff/huscal.toml msb_trim --corner tt`, before and after, on the first drawn array).

## Model capacitors with no value before a transient

The converter reads the capacitance of every unit of its own die before it simulates, so that its trim codes come
from the same mismatch draw. In the pipe session ngspice reported 0 F for every cap_cmim before any analysis, because
a model capacitor gets its value when the circuit is set up. The bench now runs a 2 ps transient with uic first,
which sets the circuit up and reaches no clock edge, and reads the values after it.

## Substrate ties in the extracted array

The extracted huscal_array carries two resistors that tie its substrate node to ground, and the netlist reader of the
benches stopped on them as unknown elements. The reader now passes over a resistor from an inner net to ground, and
still stops on any other resistor, since the array's weights would be wrong with one in the path.

## Gain and offset from unequal unit weights

The first drawn array converted at tt with a code error of 0.625 LSB, an offset of 0.375 LSB and a gain error of 1.43
LSB, where the schematic had given none (`signoff sim signoff/huscal.toml converter -j 5 --out build/dev/conv_all`).
The residue errors rose evenly from +0.10 LSB at the lowest level to +0.67 LSB at the highest. The array's weights
showed the cause: C9 and C8 were heavy by 0.095% and 0.076% a unit and the bottom group light by 0.062% of its share.
The trim makes C5 to C9 exact multiples of the bottom group, so the trimmed span was 0.06% short of the sampled
charge, which is a gain error of about 0.6 LSB of span and an offset of half that at mid-scale. The share row of
signoff/array.toml had passed, because its deck divided the share error by 32 (an absolute fraction of the array, not
relative to the bottom group), so it now reads `abs(bottom / 32 - 1)`. The edge units of the main array, which hold
only C9 to C6, coupled less to X than inner units (219.6 against 225.45 aF), and the top row under the sheet's
extension toward CA more (285.3 aF). A ring of bare Metal5 guard plates on VSS now surrounds each main array under
the X sheet, so every main plate couples 225.45 aF to X. The share error fell to 0.003%.

## The drawn array

`layout/huscal_array.py` draws huscal_array with klayout.db (`make layout` writes build/gds/huscal_array.gds). Every
unit is a 1.145 um square MIM on its own Metal5 plate at a 2.6 um pitch, with one TopVia1 up to a TopMetal1 sheet.
Each side has a main array of 32 by 32 units, a CA block of 3 by 26 units and a cal strip of 3 by 26 places. One
TopMetal1 sheet covers the main array and the CA block (X), one covers the cal strip (K), and a VSS ring of edge
dummies (both plates on VSS) surrounds each side. The main array's right half is its left half turned by 180 degrees
about the centre, so every capacitor has its centroid at the centre; C0 and Cd sit diagonally next to it. The
N side is the P side mirrored, and the two rings touch.

Every main unit now has a Metal5 plate 0.255 um away on each of its four sides with the X sheet over the gap. A ring
of guard plates at the array pitch surrounds each side's main array under the X sheet. A guard is a bare Metal5 plate
tied to VSS through solid M4 and a Via4, with no MIM, because a MIM dummy would load X by 2.4 fF a place (132 places a
side) and take the array's attenuation below 0.85. The VSS ring of edge dummies lies one sheet gap outside the guard
ring, as before. The guard row above the main array also stands between the main plates and the CA block.

The track slots under a unit are at -0.76, -0.255, 0.255 and 0.76 um, the widest spread that keeps a landing pad
0.215 um from the M4 shield, and the shield now reaches 0.1 um under each plate edge. The core is 193.76 um by
140.96 um (0.0273 mm2).

## K coupled to the main bottom plates

The first drawn array spread CA's 78 units among the main units for their centroid. CA's bottom plates are K, and
each Metal5 plate couples to its neighbours by about 0.45 fF across the 0.255 um gap (Magic's sidewall value for
Metal5). The extracted K coupled 262 fF to C9's net, 147 fF to C8's and 132 fF to C7's. The array_weights deck at tt
gave a cal step of 0.105 LSB and a bottom group of 30.85 units (share error 0.112%), because every large capacitor
also reached X through K and CA. CA is now a block of its own under the X sheet, 4.5 um from the main plates, and
its K tracks never pass under a main unit. K now couples 0.54 fF to C9's net and 0.23 fF to C8's.

## Cal bits heavy through the K routing

The next array brought K out on an M2 bus next to C19's bus, and its tracks ran beside the cal tracks up to the
buses. C9's 8-unit cal bit came out at 3.06 LSB in place of 2, and the cal step at 0.221 LSB. K now collects on a
short M2 line in the gap between the CA block and the cal strip, where no cal track or bus runs, and the K sheet
carries the port. The cal step is 0.244 LSB at tt and the 8-unit bits 1.975 LSB.

## Edge dummies with a floating bottom plate

LVS first found two dummies whose bottom plates were nets of their own. The wide gap at the sheet boundary had cut
the solid M4 of the top dummy row from the corner ties. Every ring row and column now carries a solid M4 band on VSS.

## Off-grid collector

The K collector sat at the middle of the gap, 2.1225 um above the CA cells, and the kit's deck flagged M2, M3 and
Via2 off the 5 nm grid. The script now rounds that position down to the grid.

## Shield polygon too long for GDS

The merged M4 shield with its pad holes was one polygon whose GDS record passed 0x8000 bytes; KLayout warned on
reading it. The script now writes the shield as trapezoids.

## ngspice control language in the weights deck

In a `foreach` loop, `alter @vbp$n[acmag] = 1` does not substitute `$n` (the analysis saw no drive and stopped on a
divide by zero); `alter vbp$n acmag = 1` does. `echo $&weight[10]` prints nothing, so each value goes through `let`
first. `let const.name = ...` does not create a vector in the constants plot, so the deck creates each vector
before the first analysis and assigns its elements.

## Supply parameter in the array's rows

The first whole run of signoff/array.toml stopped with an error on both rows, because the deck never uses {vdd}. The
array holds capacitors only, so each row now says so in its reason.

## Landing pads and tracks

The rest of each net's coupling to X comes from its Via3 landings, which Magic couples to X by 2.3 to 2.9 aF a pad
even under the plate. A pad on an outer slot couples about 0.5 aF more than one on an inner slot. A trial that put
C9 on slot 0 and C8 on slot 3 in every column, to keep their long tracks apart, cut BP10's wiring from 1.91 pF to 1.84 pF only and made
C9 and C8 heavier by 0.019% a unit, because both then sat on outer slots in every column. The slots keep their first
appearance order in the column, so every net mixes outer and inner slots.

Most of a bottom plate's wiring is the coupling between neighbouring M3 tracks, 0.2 um wide at a 0.41 um pitch, which
run the height of the column. Spreading the slots to a 0.505 um pitch cut BP10's wiring from 1.86 pF to 1.67 pF and
its coupling to other bottom nets from 1.29 pF to 1.08 pF. Of the 0.61 pF left between BP10 and BP9, about 0.28 pF is
the sidewall of neighbouring Metal5 plates (618 C9 to C8 pairs at 0.45 fF), which only the placement could reduce.

## Runs on the drawn array

First layout:

| Command | Result |
|---|---|
| `signoff run signoff/array.toml --only drc,lvs,pex` (CA among the main units) | PARTIAL: drc, lvs, pex pass, 2354 devices and 67 ports match |
| `signoff sim signoff/array.toml array_weights --corner tt --out build/layout/sim1` (same array) | deck error on the capacitance lines; share_error_pct 0.112, cal_step_lsb 0.105 |
| `signoff run signoff/array.toml --only drc,lvs,pex` (CA block, first try) | FAIL: lvs, two dummies with their own bottom-plate nets |
| `signoff run signoff/array.toml --only drc,lvs,pex` (ring bands) | PARTIAL: drc, lvs, pex pass |
| `signoff sim signoff/array.toml array_weights --corner tt --out build/layout/sim2` | share_error_pct 0.0018, cal_step_lsb 0.221, cal_p19_lsb 3.06 |
| `signoff run signoff/array.toml --only drc,lvs,pex` (K collector) | FAIL: drc, M2, M3 and Via2 off grid |
| `signoff sim signoff/array.toml array_weights --corner tt --out build/layout/sim3` | share_error_pct 0.0019, cal_step_lsb 0.244 |
| `signoff run signoff/array.toml` | ERROR in spec: the deck never uses {vdd} |
| `make layout && signoff run signoff/array.toml -v` | SIGNOFF PASS; drc 18 s, lvs 2 s, pex 2 s; layout_unit_moved caught by lvs |
| `signoff sim signoff/array.toml array_weights --corner CORNER --out build/layout/weights_CORNER` | see the table below |
| `signoff extract signoff/array.toml huscal_array` | 2.1 s, build/extracted/huscal_array.spice |

Figures of the extracted array, printed by the array_weights deck:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| C9 weight (units) | 512.169 | 512.156 | 512.184 |
| C8 | 256.037 | 256.034 | 256.040 |
| C7 | 127.896 | 127.904 | 127.887 |
| C6 | 63.938 | 63.942 | 63.932 |
| C5 | 31.980 | 31.981 | 31.978 |
| C4 | 15.990 | 15.991 | 15.989 |
| C3 | 7.9953 | 7.9956 | 7.9948 |
| C2 | 3.9976 | 3.9978 | 3.9974 |
| C1 | 1.9988 | 1.9989 | 1.9987 |
| C0 | 0.9995 | 0.9995 | 0.9995 |
| Cd | 0.9993 | 0.9993 | 0.9992 |
| share_error_pct | 0.0019 | 0.0018 | 0.0021 |
| cal_step_lsb | 0.2442 | 0.2450 | 0.2434 |
| x_total_ff | 2686.8 | 2902.9 | 2470.9 |
| x_fixed_ff | 54.8 | 54.8 | 54.8 |
| main_unit_ff | 2.381 | 2.577 | 2.185 |
| k_total_ff | 400.9 | 430.9 | 370.9 |
| k_fixed_ff | 24.4 | 24.4 | 24.4 |

Guard ring:

| Command | Result |
|---|---|
| Magic flat extraction of the layout script with the Via4 of every pad removed (diagnosis) | inner plate 225.45 aF to X, edge 219.6 aF, corner 213.9 aF, top row under the CA gap 285.3 aF |
| the same with the guard ring | every main plate 225.45 aF to X |
| `signoff run build/layout2/array.toml -v` (a copy of signoff/array.toml reading build/layout2/gds, without the fault; guard ring, old slots) | SIGNOFF PASS; 2354 devices and 67 ports match; share_error_pct 0.0041 to 0.0049 |
| `signoff sim build/layout2/array.toml array_weights --corner CORNER --out build/layout2/t1_CORNER` | share_error_pct 0.0045, 0.0041, 0.0049; C9 512.020 units at tt |
| `signoff run build/layout2/array.toml --only drc,lvs,pex` (C9 and C8 on the outer slots) | PARTIAL: drc, lvs, pex pass; BP10 wiring 1.84 pF, C9 and C8 0.46 aF a unit heavier than the bottom group |
| Magic flat extractions of four slot orders and two slot spreads | alternating orders raised BP10's wiring to 2.03 pF; the spread slots in first appearance order gave 1.67 pF and every net within 0.34 aF a unit |
| `signoff run build/layout2/array.toml` (spread slots) | SIGNOFF PASS |
| `signoff sim build/layout2/array.toml array_weights --corner CORNER --out build/layout2/t2_CORNER` | share_error_pct 0.0028, 0.0026, 0.0031 |
| `make layout && signoff run signoff/array.toml -v` | SIGNOFF PASS; drc 20 s, lvs 2 s, pex 2 s; 8031 fF of wiring; layout_unit_moved caught by lvs |
| `signoff sim signoff/array.toml array_weights --corner CORNER --out build/layout2/w_CORNER` | see the table below |
| `$PYTHON_EXE layout/plot_layout.py build/gds/huscal_array.gds doc/huscal_array.png` | 107 kB |

Figures of the extracted array, printed by the array_weights deck. A per-unit weight is the weight divided by the
capacitor's unit count, and the percentage is its difference from the bottom group's per-unit weight.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| C9 per unit | 1.00001 (+0.0042%) | 1.00001 (+0.0039%) | 1.00002 (+0.0047%) |
| C8 | 1.00002 (+0.0048%) | 1.00002 (+0.0041%) | 1.00002 (+0.0051%) |
| C7 | 0.99995 (-0.0027%) | 0.99995 (-0.0022%) | 0.99995 (-0.0023%) |
| C6 | 0.99996 (-0.0011%) | 0.99996 (-0.0011%) | 0.99996 (-0.0011%) |
| C5 | 0.99994 (-0.0028%) | 0.99995 (-0.0028%) | 0.99994 (-0.0031%) |
| C4 | 0.99999 (+0.0022%) | 0.99999 (+0.0019%) | 0.99999 (+0.0025%) |
| C3 | 0.99994 (-0.0034%) | 0.99994 (-0.0033%) | 0.99993 (-0.0036%) |
| C2 | 0.99994 (-0.0034%) | 0.99994 (-0.0033%) | 0.99993 (-0.0036%) |
| C1 | 0.99999 (+0.0013%) | 0.99999 (+0.0010%) | 0.99999 (+0.0016%) |
| C0 | 1.00006 (+0.0088%) | 1.00005 (+0.0075%) | 1.00006 (+0.0091%) |
| Cd | 0.99991 (-0.0057%) | 0.99992 (-0.0054%) | 0.99991 (-0.0062%) |
| bottom_group_units | 31.9991 | 31.9992 | 31.9990 |
| share_error_pct | 0.0028 | 0.0026 | 0.0031 |
| cal_step_lsb | 0.2432 | 0.2440 | 0.2423 |
| x_total_ff | 2727.2 | 2943.3 | 2511.2 |
| x_fixed_ff | 96.3 | 96.3 | 96.3 |
| main_unit_ff | 2.380 | 2.576 | 2.184 |
| k_total_ff | 401.6 | 431.6 | 371.6 |
| k_fixed_ff | 25.5 | 25.5 | 25.5 |

The same figures before the guard ring, from the runs in build/layout/weights_CORNER:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| C9 per unit | 1.00033 (+0.0946%) | 1.00030 (+0.0877%) | 1.00036 (+0.1032%) |
| C8 | 1.00014 (+0.0761%) | 1.00013 (+0.0705%) | 1.00016 (+0.0829%) |
| C7 | 0.99919 (-0.0197%) | 0.99925 (-0.0178%) | 0.99912 (-0.0211%) |
| C6 | 0.99903 (-0.0360%) | 0.99910 (-0.0330%) | 0.99894 (-0.0389%) |
| C5 | 0.99937 (-0.0013%) | 0.99942 (-0.0009%) | 0.99932 (-0.0013%) |
| C4 | 0.99937 (-0.0016%) | 0.99941 (-0.0016%) | 0.99931 (-0.0016%) |
| C3 | 0.99941 (+0.0023%) | 0.99945 (+0.0023%) | 0.99935 (+0.0027%) |
| C2 | 0.99941 (+0.0023%) | 0.99945 (+0.0024%) | 0.99935 (+0.0027%) |
| C1 | 0.99938 (-0.0004%) | 0.99943 (-0.0003%) | 0.99933 (-0.0003%) |
| C0 | 0.99950 (+0.0121%) | 0.99954 (+0.0114%) | 0.99946 (+0.0133%) |
| Cd | 0.99925 (-0.0131%) | 0.99931 (-0.0119%) | 0.99919 (-0.0142%) |
| share error, relative (%) | 0.0616 | 0.0572 | 0.0672 |
| cal_step_lsb | 0.2442 | 0.2450 | 0.2434 |
| x_total_ff | 2686.8 | 2902.9 | 2470.9 |
| x_fixed_ff | 54.8 | 54.8 | 54.8 |

The guard plates add 41.5 fF of fixed capacitance to X. The main array's share of X (1024 main_unit_ff over
x_total_ff) falls from 0.907 to 0.894 at tt, 0.891 at ff_hot. BP10's wiring in the signed-off netlist is 1.67 pF
(1.86 pF before): 1.08 pF to other bottom nets (BP9 0.61 pF, BP8 0.21 pF, BP7 0.13 pF), 0.44 pF to VSS, 0.12 pF to XP
and 0.04 pF to the substrate.

## Input current at fast, hot and low supply

The runs below simulate the schematic cells with the extracted huscal_array.

The review of the first cut ran the converter at ff, 125 C and 1.08 V with res and cap bcs, and its residue errors
grew with the input's distance from mid-scale (-0.26 LSB at the lowest level, +0.16 LSB at the highest), while
track_step gave 0.12 LSB with every plate lagging the input by the same 0.23 mV. A DC current of about 0.1 uA a side
flowed through the 1 kohm source while tracking. Probes of that condition found the idle plate drivers (-28 nA at
0.06 V, +47 nA at 0.94 V) and, in the bootstrap, the recharge PMOS XMCH: its gate sits at CT while the switch is on,
and with the input near VSS CT ends some 80 mV below VDD, so a 1/0.13 um device conducted from VDD into CT and through
the switch into the input. The gate driver's pull-up XMPU, whose drain P follows the input while on, leaked the same
way. XMCH is now 0.3/1 um, which still refills CT with a time constant of about 25 ns at ff in the 750 ns it has, and
XMPU is 0.3/0.5 um.

The new bench input_leakage holds a conversion's final codes on the plates at the two ends of full scale (codes 1000
and 23), with the common mode at 0.45 V, where the low input dips below VSS, and reads the sampled input from the
plates and the droop of X while held. The common mode of 0.45 V gave the largest error at that crossing (0.080 LSB,
against 0.058 LSB at 0.5 V and 0.069 LSB at 0.55 V). Its row input_leakage holds the error to the plan's 0.25 LSB at
ff_hot and 1.08 V.

| Command | Result |
|---|---|
| `signoff sim signoff/huscal.toml input_leakage --corner ff_hot --at vdd=1.08 -j 1 --out build/leak_old`, in a copy of the tree with the first cut's huscal_boot | leakage_error_lsb 0.109, leakage_current_na 109.5, input_current_na 488.5 |
| `signoff sim signoff/huscal.toml input_leakage --corner ff_hot --at vdd=1.08 -j 1 --out build/dev/leak_ff` | leakage_error_lsb 0.080, leakage_current_na 78.6, input_current_na 433.2 |
| `signoff sim signoff/huscal.toml comparator comp_noise cal_step reset_switch track_step input_leakage --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/dev/short` | input_leakage 0.0069 LSB at tt and 0.0062 LSB at ss_cold (both at 1.08 V), 0.080 LSB at ff_hot; track_settle 0.0014, 0.0008 and 0.041 LSB |

The input current that the datasheet will state is input_current_na, the larger side's average over the last 18 ns
of tracking: 211 nA at tt, 134 nA at ss_cold and 433 nA at ff_hot, all at 1.08 V. Most of it is common to both sides,
the top plates following VCM as it recovers from the precharge; half the difference of the two sides,
leakage_current_na, is what turns into error (0.32 nA at tt, 0.03 nA at ss_cold, 78.6 nA at ff_hot). The idle plate
drivers, whose PMOS gate stands only 80 mV above VREF at 1.08 V, were not changed here and are the likeliest rest of
it at ff_hot; no probe separated them from the bootstrap after the change. At 0.080 LSB the error keeps two thirds of
its budget.

## Comparator offset spread

The comparator's schematic alone.

The plan budgets 0.9 LSB of offset sigma at the input, and X reaches the comparator attenuated by about 0.81 to 0.90
(the converter's MSB trials read 0.901 at tt), so the row comp_offset_sigma holds the sigma at the comparator's own
inputs to 1.42 mV. The bench comp_offset halves a window of +-10 mV twelve times with alterparam inside one run, so
each sample keeps its draw, confirms the result 50 uV either side, and prints no figure when the decisions disagree or
the offset sits at the window's edge.

| Command | Result |
|---|---|
| `signoff sim signoff/huscal.toml comp_offset --corner tt -j 1 --out build/dev/off_tt` | 30 samples, offset_mv -1.54 to 2.61, sigma 0.929 mV (row met, at most 1.42) |

## Comparator benches at the converter's lowest common mode

The comparator benches ran at 0.6 VDD - 50 mV, a guess. The converter now prints x_cm_min_v, the lowest common mode
of X at any decision of the pattern: 0.6945 V at tt (0.579 VDD), and 0.622 V at ss_cold and 0.768 V at ff_hot on the
first drawn array (0.576 and 0.582 VDD). comparator.sp, comp_noise.sp and comp_offset.sp now take 0.575 VDD, at or
below that at every corner.

## Gain of a trimmed mismatch sample

Schematic cells with the extracted huscal_array.

The first form of the mismatch rows held the worst residue error after offset removal to 0.5 LSB. Sample 1 at tt gave
0.549 LSB: its residues fell evenly from +0.064 LSB at the lowest level to -1.030 LSB at the highest, with codes 703
and 959 one below the ideal at two levels. Its trim codes were 0, 0, 1, 1 and 2 cal LSB for C5 to C9, and its bottom
group weighed 32.041 units. The upward trim makes C5 to C9 multiples of the bottom group while the input is sampled on
the whole array, so the bottom group's random share error stays as a gain of the converter, which the plan puts at
1.1 LSB rms of span. A least-squares line through the residues has a slope of -1.18 LSB of span, and the residues
stand within 0.097 LSB of it (sample 2: gain -0.11 LSB, 0.056 LSB about the line).

No change to a cell removes a random gain that the trim's reference sets, and the specification holds the code error
after offset removal only, which the sample meets (0.75 LSB against 1). The converter now prints the residues' gain
(residue_gain_lsb, over the span) and their worst error about the line (residue_inl_lsb). The row residue_inl_mismatch
holds the linearity that the trim leaves to 0.25 LSB, two trim remainders of half a cal step. The first row,
residue_error_mismatch, stays as it was and stands in signoff/pending as a listed miss.

| Command | Result |
|---|---|
| `signoff sim signoff/huscal.toml converter --corner tt -j 1 --out build/dev/conv_tt` (nominal and both samples) | nominal: code error 0, residue error 0.035 LSB; sample 1: code error 0.75, residue error 0.549, msb_untrimmed 0.159 LSB; sample 2: code error 0.875 (every code but one a step low, an offset), residue error 0.077, msb_untrimmed 0.109 LSB |
| the same residues through `measure.residue_summary` | sample 1: gain -1.18 LSB, linearity 0.097 LSB; sample 2: gain -0.11 LSB, linearity 0.056 LSB; nominal: gain -0.07 LSB, linearity 0.009 LSB |

## Forced comparator offset in the converter

Schematic cells with the extracted huscal_array.

The residue error is taken against the residue that the produced code calls for, so a comparator offset that moves
the codes must leave it where it was. `make converter-offset` (benches/offset.toml: the converter with a 2 mV source in
series with the gate of the comparator's input device XMIP, in copies of huscal_comp, huscal_core and huscal) at tt:
every code of the pattern moved one step down (offset_lsb -1, code_error_lsb 0), and residue_error_lsb read 0.0379
against 0.0350 without the offset (run A of the README), residue_gain_lsb -0.075 against -0.071, residue_inl_lsb
0.0091 against 0.009.

## Make targets that rebuilt the cosimulation library under running simulations

`make mismatch-corners` and `make converter-offset` each rebuilt build/cosim/huscal_cosim.so, because the cosim target
was phony and rtl/build_cosim.sh starts from an empty folder. A copy of the tree taken while one of them was building
had no library, and its converter run stopped at once ("build/cosim/huscal_cosim.so is missing"). The library and the
array's GDS are now file targets that depend on their sources, so a second target leaves them alone.

## Comparator gate current at fast, hot and high supply

Every run here simulates the schematic cells with the extracted huscal_array.

The converter's residue errors at ff_hot (1.32 V) fall smoothly from +0.303 LSB at the lowest level to -0.276 LSB at
the highest, faster than linearly toward the ends: a gain of -0.54 LSB of span and 0.077 LSB about the line, against
-0.07 LSB of gain at tt. The attenuation read at every MSB trial was the same to 0.03%, so the sampled charge is linear,
and the error arises during the search. It is not the bootstrap change of F3: a copy of the tree with the first cut's
huscal_boot gave 0.314 LSB and a gain of -0.58 LSB at ff_hot. The tracking and hold of input_leakage, run at 1.32 V
with the pattern's outer level (+-0.876 V at 0.5 V common mode), gave only 0.034 LSB.

Probes in a copy of input_leakage, with the plates held at code 512 so that X stands 0.855 V apart (XP 0.386 V, XN
1.240 V) for ten cycles:

| Probe (copy of input_leakage, ff_hot and tt at 1.32 V) | X moved, referred to the input |
|---|---|
| CLKC held low | -0.086 LSB at ff_hot, -0.016 LSB at tt |
| CLKC clocked ten times, high for 31 ns as in the converter | -2.14 LSB at ff_hot, -0.47 LSB at tt |
| CLKC clocked ten times, high for 7.8 ns | -0.028 LSB at ff_hot, -0.086 LSB at tt |
| one input device (40/0.8 um, ng 8) at .op with its gate at 1.24 V, source and drain at 0 V | 130 nA into the gate at ff_hot, 19 nA at tt |

The comparator's input pair is large for offset (32 um2 a device), and while CLKC is high its channel sits near 0 V
under a gate at X: the kit's model gives it a gate tunnelling current of about 130 nA at ff, 125 C with 1.24 V on the
gate, which drains the top plate of the side that stands higher, and more so the further it stands from VCM. Over a
conversion the early trials, where X is furthest apart, lose the most, which reads as a gain that grows toward full
scale. At 1.08 V (ff_hot_low) the common mode and the gate voltage are lower and the gain is -0.30 LSB.

No row misses: every code of the pattern is right at ff_hot and at every crossing, and the residue error is a reported
row. It is left for the next change to the comparator: the probes show that a shorter active phase of the preamplifier
(CLKC or an internal pulse of a few ns, enough for the 3.4 ns decision at ss_cold) would remove nearly all of it, and
that a smaller input pair would cut it in proportion to its area, at the cost of offset. The model must carry it until
then.

## Crossings

Every run here simulates the blocks' schematics with huscal_array extracted from its layout.

`make crossings` (benches/crossings.sh with 4 jobs, then `bash benches/crossings.sh -t` to redraw the table after a fix
to its parser) ran the shortest benches and the converter at six crossings of benches/crossings.toml: ss_cold_typ (ss,
-40 C, 1.08 V, typical passives), ff_hot_low (ff, 125 C, 1.08 V, res and cap bcs), sf and fs (27 C, 1.2 V), and the
passives against the transistors, ss_cold_fast_rc (ss, -40 C, 1.08 V, res and cap bcs) and ff_hot_slow_rc (ff, 125 C,
1.32 V, res and cap wcs). input_leakage runs at 1.08 V everywhere, as its row's `at` says. The converter ran its two
mismatch samples too, since the mismatch rows take the crossing in place of tt.

| Bench | ss_cold_typ | ff_hot_low | sf | fs | ss_cold_fast_rc | ff_hot_slow_rc |
|---|---|---|---|---|---|---|
| comparator resolve_ns | 3.360 | 3.250 | 2.699 | 2.580 | 3.361 | 2.500 |
| comp_noise noise_mv | 0.074 | 0.138 | 0.101 | 0.098 | 0.074 | 0.139 |
| cal_step cal_step_lsb | 0.2427 | 0.2418 | 0.2428 | 0.2428 | 0.2418 | 0.2436 |
| reset_switch ron_ohm | 339 | 313 | 247 | 228 | 356 | 224 |
| track_step settle_lsb | 0.0024 | 0.093 | 0.0016 | 0.0010 | 0.0059 | 0.038 |
| track_step gate_stress_v | 1.121 | 1.114 | 1.140 | 1.132 | 1.121 | 1.249 |
| input_leakage leakage_error_lsb (1.08 V) | 0.0088 | 0.080 | 0.0076 | 0.0056 | 0.0134 | 0.079 |
| input_leakage input_current_na (1.08 V) | 177 | 433 | 211 | 211 | 242 | 302 |
| converter code_error_lsb | 0 | 0 | 0 | 0 | 0 | 0 |
| converter residue_error_lsb | 0.008 | 0.159 | 0.017 | 0.070 | 0.006 | 0.264 |
| converter residue gain, LSB of span | -0.013 | -0.301 | -0.039 | -0.132 | -0.006 | -0.489 |
| converter residue linearity (LSB) | 0.005 | 0.034 | 0.005 | 0.017 | 0.005 | 0.070 |
| converter vcm_drift_mv | 1.121 | 0.023 | 0.742 | 0.769 | 0.199 | 1.203 |
| converter x_cm_min_v | 0.623 | 0.625 | 0.694 | 0.695 | 0.623 | 0.766 |
| converter power_uw | 34.8 | 48.6 | 42.8 | 43.1 | 38.2 | 52.5 |
| converter gate_stress_v | 1.361 | 1.390 | 1.372 | 1.334 | 1.361 | 1.367 |
| converter mismatch samples: code_error_lsb | 0.75, 0.875 | 0.625, 0 | 0.75, 0 | 0.75, 0.875 | 0.75, 0.875 | 0.625, 0 |
| converter mismatch samples: residue gain, LSB of span | -1.12, -0.06 | -1.43, -0.35 | -1.14, -0.08 | -1.25, -0.17 | -1.11, -0.05 | -1.63, -0.53 |
| converter mismatch samples: residue linearity (LSB) | 0.100, 0.058 | 0.114, 0.051 | 0.100, 0.058 | 0.102, 0.050 | 0.099, 0.058 | 0.130, 0.070 |

The residue gain and linearity of the runs that started before the converter printed them were computed from each
run's printed residues with `measure.residue_summary`. Every block kept working at every crossing, and no row with a
limit missed apart from residue_error_mismatch on sample 1 at all six (0.51 to 0.79 LSB), the listed miss of the
gain that the trim's reference leaves. The crossings table first marked 12 runs failed: the six input_leakage runs,
because its parser did not read a figure line that carries the row's `vdd=1.08`, and the converter runs, because
model_agreement is not measured until the model exists; the parser now reads both, and takes rows open in
signoff/pending as open. One converter run stays failed in the table: at ff_hot_low signoff did not judge
vcm_settled, reading 0.023 mV against 5 mV as a figure printed without its prefix; the converter bench now lists
vcm_drift_mv in as_printed, and that crossing was not run again. F5 holds: at sf and fs the code error is 0 and the
residue error 0.017 and 0.070 LSB.

## Mismatch samples at ss_cold and ff_hot

Schematic cells with the extracted huscal_array, as every converter run.

`make mismatch-corners` ran the converter nominal and its two samples at ss_cold and ff_hot. The trim codes of each
run are computed from its own capacitances; the cap corners scale every unit alike and the cap model's temperature
coefficient is the same for every unit, so these are the 27 C codes: both samples got the same codes as at tt
(sample 1: 0, 0, 1, 1, 2 for C5 to C9; sample 2: all 0), and the same untrimmed MSB error within 0.0004 LSB (0.1593
and 0.1089 LSB at tt), which also shows that each corner drew the same die.

| Figure | ss_cold nominal | ss_cold samples 1, 2 | ff_hot nominal | ff_hot samples 1, 2 |
|---|---|---|---|---|
| code_error_lsb | 0 | 0.75, 0.875 | 0 | 0.625, 0 |
| residue_error_lsb (offset removed) | 0.009 | 0.522, 0.072 | 0.290 | 0.813, 0.301 |
| residue gain, LSB of span | -0.015 | -1.13, -0.06 | -0.54 | -1.68, -0.57 |
| residue linearity (LSB) | 0.004 | 0.101, 0.061 | 0.077 | 0.131, 0.072 |
| vcm_drift_mv | 3.348 | 3.441, 3.500 | 0.065 | 0.073, 0.084 |
| power_uw | 32.9 | 32.9, 32.7 | 65.1 | 65.0, 64.7 |
| gate_stress_v | 1.361 | 1.364, 1.369 | 1.357 | 1.367, 1.374 |

The make target exits with 1, because residue_error_mismatch misses on sample 1 at both corners (0.522 and 0.813 LSB),
the listed miss. code_error_mismatch and residue_inl_mismatch hold on every sample at both corners.

## C9 measured on transistors

Schematic cells with the extracted huscal_array.

`signoff sim signoff/huscal.toml msb_trim msb_offset -j 2 --out build/dev/trim` (run E of the README), at tt:

| Run | VCM at role A and B releases | raw A, B | code | computed | gap (cal LSB) |
|---|---|---|---|---|---|
| msb_trim sample 1 | 0.7216, 0.7197 V | 1, 0 | -1 | -0.65 | 0.35 |
| msb_trim sample 2 | 0.7183, 0.7163 V | -3, -4 | -1 | -0.44 | 0.556 |
| msb_offset, no mismatch | 0.7198, 0.7178 V | -1, 0 | 1 | -0.06 | 1.06 |
| msb_offset, 2 mV on XMIP | | -5, -5 | 0 | | |

The roles now decide 2 mV apart in VCM. The nominal die shows what one role pair leaves: a residue of -0.06 cal LSB
sits between two floors, B - A is 1, and a half step becomes a whole code, 1.06 cal LSB from the computed value. No row
judges it (msb_code_on_chip holds the samples, 0.35 and 0.556), but it is why trim_seq must average several role
pairs and carry the half step (signoff/pending) rather than round one pair.

## Time of the whole CI run

`git clone /work/main /tmp/ci && cd /tmp/ci && HOME=/tmp/cihome bash .ci/run` (commit 504f6fe, an empty HOME, 8 cores):
green, 948 s in all. signoff/array.toml: SIGNOFF PASS (drc, lvs, pex; the fault layout_unit_moved fails lvs).
signoff/huscal.toml: SIGNOFF OPEN, spec 890 s, 17 of 24 items passed, and the 7 that failed are the rows listed in
signoff/pending (model_agreement, sndr_trimmed, logic_bench, the three flow rows and residue_error_mismatch). The
longest bench was the converter at ss_cold, about 823 s from the first to the last file written in its run folder
(tt 805 s, its two samples 784 and 794 s, ff_hot 759 s); msb_offset took 517 s.

## Budget of the trim remainders

Each trimmed capacitor is left with a remainder r of up to half a cal step, 0.122 LSB with the step of 0.243 LSB
(cal_step at tt), and about 0.070 LSB rms when it falls evenly. How the remainders add up depends on the target that
the sequencer gives each capacitor.

Trimmed against the bare sum below it, every capacitor inherits the error of that sum, so C5's remainder reappears on
C6, twice on C7 and so on. In the span (the sum of C0 to C9) the five remainders then weigh 16, 8, 4, 2 and 1 (C5 to
C9), and at the MSB transition (C9 against the rest) the same. Carried into the next target, each remainder stays on
its own capacitor (the error of Ci after the trim is -ri), so every remainder weighs 1 in both.

| Target of each capacitor | Span error, rms | Span error, worst | Range at C9's transition, worst |
|---|---|---|---|
| bare sum below | 0.070 x sqrt(256 + 64 + 16 + 4 + 1) = 1.29 LSB | 31 x 0.122 = 3.77 LSB | 3.77 LSB |
| sum below and the remainders carried (trim_seq) | 0.070 x sqrt(5) = 0.16 LSB | 5 x 0.122 = 0.61 LSB | 0.61 LSB |

The carry buys the span with the transitions: C9's transition is left with its own remainder and the four below it,
while without the carry it would hold its own alone. For the eight-level pattern, whose rows remove offset but not
gain, the span matters more.

A measuring error e (what the averaged pairs leave of noise and of the floors' quantization) is not known to the
sequencer, so it cannot be carried. Each capacitor is measured against the trimmed sum below it, which already holds
the errors made below, so C5's e reaches C9's code eightfold (C6 to C9: 4, 2, 1), as the remainders would without the
carry. The transitions keep only their own e, and the span takes the weighted sum. The sequencer averages 16 pairs
(PAIRS), and the comparator's noise of about 0.23 cal LSB rms at its inputs dithers the floors. On the nominal die of
the converter at tt, ten noise seeds of the model's trim on that run's parameter file (a loop over model_sim.run in a scratch
script, which the project does not keep) gave
C9 codes from -1 to +1 against a computed 0, and C8 codes from -1 to +1, always together with C9. With the noise and
kT/C switched off the codes still spread, since the nominal die's residues sit on the comparator's threshold. The run
itself drew C9 -1: the transistors and the model then show the same step of 0.24 LSB in the residues at mid-scale
(residue error +0.00 LSB below it, +0.21 to +0.25 LSB above; the model +0.24 to +0.29 LSB).

An earlier count of 4 pairs left codes up to 2 cal LSB from the computed ones on 4 of 8 test dies with 0.1 mV of
comparator noise; 16 pairs left every code within 1 on the same dies. A trim takes 3996 cycles (250 us) after the
start wait.

The sequencer waits 160 cycles (10 us) after reset before the first role. VCM's time constant at ss_cold, the slowest
corner, is 0.317 us (the model bench's VCM block run, huscal_vcm alone with VDD stepped from 0 V, which prints
vcm_tau_us), so the wait is over 30 time constants, and each role holds its preset for another 32 cycles.

## Real-number model and its block runs

Every run here simulates the blocks' schematics with huscal_array extracted from its layout; the model then runs in
Icarus on the parameters that those runs give.

The model (model/huscal_model.sv) takes its weights from the extracted array's capacitances, read in the same
ngspice run as the circuit that it stands for, and every other parameter from short block runs at the same corner
(benches/blocks.py): VCM and its time constant from huscal_vcm, the comparator's noise and offset from the
comp_noise and comp_offset decks, its input capacitance, decision time and the charge that it keeps from X at each
decision from a deck of its own, and the time constants of tracking and plate drive from huscal_boot and
huscal_cdac_sw on the extracted array. The model bench draws each seed's unit deviations from the kit's matching
(1% um over the square root of the unit's area, 0.873% a unit) and the comparator offset from a sigma that ten
fixed-seed mismatch draws of the comparator give at the corner.

| Block run (model bench at ss_cold) | ss_cold | 27 C, 1.2 V, ss process |
|---|---|---|
| VCM, time constant | 0.648 V, 0.317 us | 0.720 V |
| comparator noise, decision time | 0.074 mV, 3.40 ns | 0.095 mV, 3.14 ns |
| comparator input capacitance | 57.5 fF | 56.8 fF |
| charge kept at X = VCM -0.4 to +0.4 V | 3.39 to 3.17 fC | 4.24 to 3.99 fC |
| plate drive, tracking time constants | 1.23 ns, 3.89 ns | 1.40 ns, 3.78 ns |
| offset sigma, ten draws | 0.781 mV | |

The attenuation of X through the comparator's input capacitance is 0.981, and the attenuation that the converter
reads at each MSB trial (0.90) holds the array's own CA and wiring besides.

### Charge kept by the comparator

The first block run for the comparator's load on X averaged the input current from 10 ns to 33 ns after CLKC rose
and read 2.0 uA at tt, 15 times the gate current that the probes of the gate-current note found at ff_hot. The
current was the input pair's channel charge flowing in while the long tail device pulls the pair's sources down (7.5
uA at 15 ns, 0.18 uA at 38 ns), most of which flows back at reset. The run now integrates each input's current over a
whole clock cycle, high for 31.25 ns as in the converter, at five levels of X about VCM, and the model takes the
interpolated charge off each X as CLKC falls. At tt the charge is 2.8 fC and nearly flat; at ff_hot it is 1.1 fC at
VCM - 0.4 V, 1.06 fC at VCM and 1.92 fC at VCM + 0.4 V, so the higher plate loses more, which is the gain of the
residues at ff_hot.

### Model against transistors

`signoff sim signoff/huscal.toml converter --corner tt --samples 0 -j 1 --out build/dev/conv7_tt` and the same with
`--corner ff_hot,ss_cold -j 2 --out build/dev/conv7_x`. Each run found its trim codes with trim_seq on the model of
its own array at 27 C and 1.2 V (C9 -1 and the rest 0 at every corner; computed 0), applied them on the trim pins,
and ran the pattern on transistors and then on the model.

| Corner | model_gap_lsb | model_residue_gap_lsb | transistors: residue gain | model: residue gain |
|---|---|---|---|---|
| tt | 0 | 0.090 | +0.30 LSB | +0.44 LSB |
| ss_cold | 0 | 0.100 | +0.36 LSB | +0.52 LSB |
| ff_hot | 0 | 0.063 | -0.17 LSB | -0.09 LSB |

The C9 code of -1 puts a step of one cal step (0.24 LSB) into both sets of residues at mid-scale, which the model
follows within 0.05 LSB. At ff_hot both show the fall of the residues toward the top of the range that the kept
charge makes.

## Logic flow and logic bench

`bash flow/run.sh` (bench logic_flow) ran the stock OpenROAD flow on huscal_logic with the slow and fast Liberty
views, and timed the routed layout one corner at a time with a 5% derate: setup slack 1.446 ns (slow corner; the
worst path is the 2 ns limit from CLK to CLKC), hold slack 0.121 ns (fast corner), no violations after detailed
routing, 1,783 cells and 27,443 um2 of standard cells, in about 200 s on two threads. On the first RTL with four pairs
the flow gave 1.392 ns and 0.126 ns. The tracks and layer adjustment of the kit's notes halved the routing time
against the platform's own (213 s against 95 s on sar_ctrl alone).

`bash tb/logic_bench.sh` (bench logic_bench) passes its 11 cases in 43,033 clock cycles, about 5 s of Icarus. With
tests/faults/trim_walk_down.patch applied in a copy, 7 cases fail: the three trims whose codes stay within 1 on the
measuring order alone, the C5 and mixed dies on their codes too (-2 2 2 2 2 against -2 0 0 0 0), and the restart and
ends-of-range cases, whose dies are trimmed on the way.

## Time of the whole CI run, with the model

`git clone /work/main /tmp/ci && cd /tmp/ci && HOME=/tmp/cihome bash .ci/run` at commit 753de87: green, but 2,849 s,
far over the 30 minutes that CI aims at. signoff/huscal.toml: spec 1,275 s, and the faults 1,390 s, almost all of it
the model bench of c9_column_on_c8 at the three corners, since the faults start after the spec rows. The model bench
took 687 to 733 s at each corner, 100 seeds at about 5.3 s each in Icarus and the block runs.

A first Verilator build of the model bench ran the job in 0.04 s, but every code came out 0. The cause was the
model's update scheme: the model toggled a bit with a non-blocking assignment to run
one update a time step, and that toggle did not wake the update under Verilator, so X never moved and every code came
out 0. The model now updates at every change of an input; several updates at one instant move no plate, since the
span between them is zero. Icarus gives the same codes as before on the stored jobs of the ss_cold model run, and
Verilator the same codes as Icarus (tests/test_model_sim.py). The model bench now builds the model with Verilator
(about 30 s) and runs a seed in about 0.1 s, and the comparator's ten offset draws run three at a time. The converter
bench, which runs a trim and eight conversions, stays on Icarus.

The same run gave, on the model of the extracted array (100 seeds): SNDR reached by 95 seeds 61.14 dB at tt, 61.23 dB
at ss_cold and 60.65 dB at ff_hot after the trim, and 60.97, 61.02 and 60.67 dB before it. The array's random
mismatch alone costs little: 0.873% a unit leaves C9 about 0.2 LSB rms from its lower sum, so the untrimmed seeds
already sit near the 61.9 dB of an ideal quantiser, and the trim is there for the systematic errors that a drawn
array can carry and for the planted slip below. With c9_column_on_c8 applied (C9 16 units short, C8 16 units heavy)
the model bench gave 34.3, 34.3 and 34.2 dB after the trim, with C8 and C9 at the ends of their range (-15 and +15),
so the fault fails sndr_trimmed at every corner.

## Gain of a trimmed mismatch sample, with the sequencer's codes

The same CI run trimmed each converter run with the codes that trim_seq finds on the model of its array. Mismatch
sample 1 at tt got C5 to C9 = 1, 1, 1, 2, 3 against the computed 0, 0, 1, 1, 2: C5's measuring error put it one code
above, and every capacitor above it followed, as the budget of the trim remainders expects of a measuring error. Its
residues fall with a gain of -1.73 LSB of span (-1.18 LSB with the computed codes), the worst residue error is 0.794
LSB after offset removal (0.549 LSB before), and about their line the residues stay within 0.074 LSB. Its worst code
is 0.75 LSB from ideal, within the 1 LSB of code_error_mismatch. Sample 2 got 0, 0, 0, 1, 1 against all 0 and reads
0.288 LSB. residue_error_mismatch stays a listed miss: this is its second record, and the cause is still the trim's
reference, now with the measuring error of C5 on top of the bottom group's share error.

## Time of the whole CI run, with the model on Verilator

`git clone /work/main /tmp/ci && cd /tmp/ci && HOME=/tmp/cihome bash .ci/run` at commit d2689e4 (an empty HOME, 8
cores): green in 1,676 s, within the 30 minutes that CI aims at. signoff/array.toml: SIGNOFF PASS. signoff/huscal.toml:
SIGNOFF OPEN, spec 1,127 s with 24 of 25 items passed (the one failure is residue_error_mismatch, listed in
signoff/pending), and the three faults 326 s. The model bench took 148 s at tt, 190 s at ss_cold and 195 s at ff_hot,
most of it the block runs; every figure of the model and of the converter came out as in the run at commit 753de87.
The converter runs took about 15 minutes each and are now the longest benches, and its two mismatch samples start
about five minutes after the corners, so they set the length of the spec stage.

## Gain-true trim

The set cal plates now sample VINP with the main plates (huscal_cal_sw, the SEL decode in huscal_logic), so a trimmed
capacitor's correction enters the sampled charge as it enters the DAC. Model of the extracted array, 100 seeds at tt,
`signoff sim signoff/huscal.toml model --corner tt --out build/dev/model_tt` (schematic block runs): no seed has a code
of the eight-level pattern beyond 1 LSB after offset removal, trimmed or untrimmed, and the residues' gain is 0.132 LSB
rms of span trimmed against 0.123 untrimmed (worst 0.343 and 0.323). SNDR reached by 95 seeds: 61.11 dB trimmed,
61.07 dB untrimmed. The sampled weight of every cal bit is within 0.47% of its driven weight (cal_sample, tt).

### Offset of the set plates

The plan expected the set plates to add an offset of half the summed cal correction, since they sample the input
common mode. On the model that charge is there (0.53 LSB rms over the seeds, 1.34 LSB worst), but the residues'
offset moved by only 0.053 LSB rms between the trimmed and the untrimmed pattern. A correction raises the DAC where its
capacitor's bit is set, which moves the corrected DAC's mid-scale by half the correction, and at a 0.5 V common mode
the two cancel. The model bench now prints the offset that the trim word actually moves (trim_offset_typ_lsb and
trim_offset_worst_lsb) beside the common-mode charge.

### Gain read through a line fitted to eight levels

The first form of the transistor row compared the least-squares gain of the residues with and without the trim word.
A trim word also removes the capacitors' own steps, and a line fitted through the eight levels reads a step at
mid-scale as gain: for a C9 step of e LSB it gives 1.52 e LSB of span. Sample 1 (C9 at -4, a whole LSB) would have
missed the 0.1 LSB limit on the corrected step alone. The converter now takes the word's own DAC staircase, worked out
from the run's cal weights (measure.trim_staircase), off the change before it fits the line, so that
trim_gain_change_lsb holds only what the sampled weights change against the DAC's. The fitted change is still printed.

### No mismatch sample with codes of both signs

A probe of the converter's first 16 mismatch samples at tt (the trim codes only, from trim_seq on the model of each
sample's array, through a copy of the bench that stops after the trim) found no trim word with codes of both signs:
samples 1, 6, 8, 9, 11, 12, 14, 15 and 16 have only negative codes, the others only positive ones. The carry takes
every measuring error of a lower capacitor into the targets above it, so the codes of one die tend to share a sign.
Sample 1 (0, -1, -1, -1, -4 on C5 to C9) makes the N side sample and sample 2 (0, 0, 0, 1, 0) the P side, so the row
trim_gain_change on the two samples covers both sides, but not in one word. `make converter-mixed` runs the nominal die
with the word +2, -3, +1, -2, +3 and without it. The same probe shows
the trim-precision fault that comes next: sample 1's C9 code is -4 against the computed -2, and sample 7's 7 against 6.

### Probe names of the cal sampling gates

The first converter run with the new stress pairs ran its 31 minutes and then failed, because it asked for
v(xdut.xcore.selp0): SEL is a port of huscal_core, and a port takes the name of the net that it is connected to
above, xdut.selp0. The pairs now take SEL from the macro's net.

### Frames one edge later after reset

The first edge after the release of reset now starts a whole cycle 15, so the first frame starts one period later.
The converter bench placed its input steps and its reads from the old first edge and would have read every frame one
cycle early; simulate.first_frame() now gives the first frame's edge, and the converter takes its times from it.

### Length of the cal_sample run

cal_sample converts two frames for each of the 20 bits on the extracted array, about 10 us of simulated time, and took
about 7 minutes at tt. It runs as its own bench for its row, and as a block run for the model: beside the other block
runs in the model bench, and beside the converter's own transient in the converter bench, one ngspice thread each. No
cal plate samples in trim mode, so the trim does not run it again at 27 C and 1.2 V: the model bench's trim takes the
corner's sampled weights, and the converter's trim, which must start before its transient, takes weights equal to the
driven ones, which never act there.

## Reset switch stress at mode entry

mode_entry runs the macro at ff_hot with VINP at full scale and a trim word of both signs, pulls RST_N low at four
frame phases, and enters and leaves trim mode in the middle of a measurement. Its first run (`signoff sim
signoff/huscal.toml mode_entry --corner ff_hot --out build/dev/f_mode`, 38 minutes) read 1.6706 V between the N
side's bootstrapped reset gate and XN, against the kit's 1.65 V: the row mode_entry_gate_stress misses, and
signoff/pending lists it. The sampling switches stayed within 1.367 V and the cal sampling switches within 1.564 V, so
the cycle 15 that every frame sequence now starts with does keep SMP off plates at VSS. The reset gate is
bootstrapped to about VCM + VDD as RST rises, and in a cycle 15 that follows a conversion or a measurement cut short
XN can stand far from VCM until the reset switch has pulled it in. The bench now prints the moment of the peak, so the
next run can say which mode change sets it; the slower precharge edge that the comparator's change brings acts on the
same instant.

## Trim precision

The model bench's trim put C9's code 2 cal LSB from the code that trim_walk computes from the same die's capacitances
on 8 of 100 seeds at tt. Each role's search resolves whole cal steps, and the comparator's noise (about 0.23 cal LSB
rms) is too small to dither that rounding, so each averaged difference was off by about 0.085 cal LSB rms, and the
carry sums these into C9 as 8 q5 + 4 q6 + 2 q7 + q8 + q9.

The measurement now dithers its threshold. A node DP on the P side couples to KP through one unit and carries plates
of 1, 2 and 4 units, so a plate of one unit weighs about an eighth of a cal step. The N side holds the same structure
with its plates at VSS, so both K nodes carry the same load. DP is tied to VSS while RST is on and the plates are held
low, so they inject charge only when they step with the role's swap. Their drivers and the switch on DP sit in
huscal_cal_sw; a delayed copy of RST orders the edges, so DP never goes below VSS with its switch closed. The sequencer
cycles the level through the eight eighths across each capacitor's pairs, the same level in both roles of a pair, and
runs 64 pairs for C5 and C6, 32 for C7 and 16 for C8 and C9 (192 pairs, 9,596 cycles). A pair-count comparison on the
ss_cold seeds' trim parameters put the misses at 6, 21 and 24 of 100 with 16 undithered pairs at the model's noise,
half of it and none; 2, 0 and 0 with 16 dithered pairs; 1, 0 and 0 with 32/32/16/8/8; and 0, 0 and 0 with the chosen
counts (0 and 1 at two and three times the noise). The scratch comparison was run outside the project.

With the extracted dither weights (0.126, 0.259 and 0.528 cal steps at tt, `signoff run signoff/array.toml`), the
model bench gave no seed with C9 more than 1 cal LSB off at tt, ss_cold and ff_hot, with the model's comparator noise
and with half of it (rows trim_c9_code and trim_c9_code_half_noise, `signoff sim signoff/huscal.toml model --corner
CORNER --out build/h2-model`, model). The rms of found minus computed codes was 0, 0.14, 0.28, 0.39 and 0.53 cal LSB
for C5 to C9 at tt, every mean within 0.05.

### Dither plates in the drawn array

A tie of DP down to Metal5 drawn across a whole plate coupled about 0.5 fF into each dither plate beside it, which made
the one-unit plate 0.114 cal step (9% low) while the others came out 1% and 3% high. A tie that covers only its two
vias brought it to 0.126. Placed one pitch from the cal strip, the coupling unit's bottom plate (DP) took 0.47 fF from
a plate of C9's cal array; moved by one sheet gap it takes 0.11 fF. A first try at that move overlapped the cal plate
and shorted CP18 to DP, which the extraction showed. The array grew from 140.96 um to 143.36 um in height.

### Order of the dither edges

With a 2 um starved NMOS in the delay of RST, the switch on DP closed only 0.31 ns after the largest dither plate fell
at tt. A 4 um length gives 0.89 to 1.09 ns over the corners (dither_step, schematic with the extracted array).

### Benches that the longer trim outran

The Icarus reset test bounded its whole trim at 2,000 cycles, shorter even than the old 4,000-cycle trim, so the trim
never finished there; the bound is now 12,000 cycles. The cosimulation map ran the 620 us trim with a 0.5 ns step cap
for 7.7 minutes; a 4 ns cap gives the same measures in 2.2 minutes. The logic bench's ends_of_range case expected an
exact code for an input whose last decision sat 48 uV from a threshold against 100 uV of noise, and had passed only
through the noise draw; it now accepts the codes between the thresholds 4 sigma of noise above and below.

## Turn-off of the bootstrapped switch

When SMP fell, XMOC in huscal_boot saw 1.770 V from drain to source at ss_cold and 1.711 V at ff_hot: G's pull-down and
CB's pull-down fired together while XMON still fed CT into G, and XMIN loaded the input through XMCL on the way down.
XMIN and XMPF now take their gate from a node GC of their own, fed from CT by XMONC and pulled down first through a
wide cascode (XMCC) over a narrow device (XMCF). G's pull-down waits on XMOD, gated by the delayed SMPBD, so G falls
only after GC. XMOC now sees 1.453 V at ss_cold and 1.330 V at ff_hot (switch_stress, schematic). A first split made
GC lag G at turn-on, and XMPS and XMCL reached 1.58 V until XMCL was widened to 2 um; early cascode sizes put 1.60 to
1.63 V on the GC pull-down at ss_cold, which the wide cascode over a narrow bottom device brought to 1.515 V. The boost
is 32 mV lower while on, and track_step at ff_hot reads 0.073 LSB against 0.065 with the old cell.

The reset gate generator has the same structure and shows the same crowbar on XMROC, 1.572 V at tt and 1.564 V at
ff_hot. That is inside 1.65 V and was left as it is, with about 80 mV of margin.

### Bulk pairs of the bootstrapped switches

switch_stress checks every pair of gate, drain, source and bulk of every device of one side's huscal_boot and reset
gate generator over three frames with the input at either end of full scale. The bulk pairs of the bootstrapped NMOS
switches read 2.041 V at tt, 1.960 V at ss_cold and 2.110 V at ff_hot: gate-to-bulk while on (the boost above the
input, against the substrate) and drain-to-bulk of the pull-down on the boosted gate. With the channel inverted the
oxide sees the gate-to-channel voltage, which the pairs of gate, drain and source bound (1.572 V at tt). The row over
every terminal pair stands on the pending list; an isolated well or a lower boost would be needed to meet it.

## Power-up order

The pull-ups of the plate drivers have their sources on VREF and their wells on VDD, so VREF ahead of VDD drives current
into VDD through the source-to-well junctions. The datasheet now states the order (VDD first, VREF at most VDD + 0.3 V),
and power_up ramps VDD over 10 us with VREF following it within that rule: the largest VREF current is 6.8 uA at tt,
7.5 uA at ss_cold and 114 uA at ff_hot, where 29.7 uA flows already at 10 ns with VDD near 0 V and VREF at 0.3 V
(schematic with the extracted array).

## Bench repairs

The forced-offset variant of the converter and the MSB trim bench copied the comparator from cells/ to shift its input
device, which would have bypassed the comparator once it is drawn. It now puts a source in series with the
comparator's positive input inside a copy of huscal_core and keeps the comparator of the supplied netlist. The
plate-drive block run held the N side's top plate and K at a fixed 0.7 V; ideal buffers now hold them at the corner's
VCM. The cell files lost the lines of results under their titles, whose figures stand in the datasheet and README.

`make converter`, tried on a clean clone, printed nothing for 24 minutes while signoff sim ran the pattern at tt and
both mismatch samples, and then ended in a bare make error because a listed miss made signoff sim exit non-zero. The
target now runs the pattern at tt alone through benches/run_bench.sh, which follows the bench's own log (each long
ngspice run with its simulated time and its run time) and ends with the rows, the run folder and what the exit status
means. The mismatch samples have their own target, `make converter-mismatch`.

### Reset state with every switch open

The trace of the first mode_entry run put the 1.671 V between the N side's reset gate and XN in the reset hold: the
logic held PRE high with RST low, so every plate was precharged to VREF while X floated, and with the input at full
scale the N plates rose from VSS and took XN to 1.654 V. RST must stay low in reset, since the reset gate's capacitor
charges only then, so the reset state now holds PRE, HOLD and SMP low as well: every switch opens and the plates keep
their charge until the first edge after the release starts a whole cycle 15. The second run (`signoff sim
signoff/huscal.toml mode_entry --corner ff_hot --out build/lead-mode`, 44 minutes on a loaded machine, schematic with
the extracted array) read at most 1.6803 V over the pairs of gate, drain and source, now from drain to source of
XMROC, the P side's reset gate pull-down, at 16.55 us, as RST_N falls at the last of its four frame phases. That is
the crowbar that the bootstrapped switch had at turn-off (XMRON still feeding RCT into GR while XMROC pulls it down),
which the ordered turn-off of huscal_boot does not reach yet in the reset gate generator; the row stays on the pending
list. The cal sampling switches stayed within 1.604 V, and the bulk pairs reached 2.073 V (gate-to-bulk of XMRIN).

### The pipe to ngspice

The second mode_entry run stopped with both processes asleep after its transient. The bench wrote its block of
measures over every terminal pair into ngspice's input while ngspice, printing their results, filled the output pipe
that the bench would read only after writing: each waited on the other. A thread of its own now writes the lines while
the bench reads, and tests/test_simulate.py sends 3,000 lines through a session, which the old code could not.

### The word of both signs on transistors

`make converter-mixed` (the nominal die at tt, with the word +2, -3, +1, -2, +3 and without it, schematic cells with
the extracted array, on the tree of the dithered trim) timed out at its first limit of 60 minutes on a machine loaded
with four other transistor runs; with 150 minutes it finished in 72. The word moved the fitted residue gain by
-0.587 LSB of span, all of it the word's own DAC staircase: with that taken off, the gain changed by 0.0057 LSB of
span (trim_gain_change_lsb), against 0.1. The set plates of both sides sample in one word, and the gain holds.
