# huscal

huscal is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on IHP SG13G2. It samples on the bottom plates of a
binary capacitor DAC of 1024 unit capacitors a side, converts in 16 cycles of a 16 MHz clock, and runs from one supply
of 1.08 V to 1.32 V between -40 C and 125 C with a 1.0 V reference. Its five largest capacitors (C5 to C9) each carry a
5-bit calibration array, and a one-time production trim sets them by the two-capacitor mismatch measurement: each
capacitor is measured against the sum of all lower ones, in two swapped roles, by the converter's own comparator.

```
VINP --> [huscal_boot P] --> bottom plates P --+
VINN --> [huscal_boot N] --> bottom plates N --+-- [huscal_array] -- XP, XN --> [huscal_comp] --> DOUT --+
VREF --> [huscal_cdac_sw P, N] -- main plates -+        |                                                  |
VREF --> [huscal_cal_sw P, N] --- cal plates on KP, KN -+ CA                                               |
VDD  --> [huscal_vcm] --> VCM --> [huscal_cdac_sw] resets XP, XN, KP, KN                                   |
CLK, RST_N, TRIM_MODE, TRIM_IN --> [sar_ctrl] <-------------------------------------------------------------+
                                      --> SMP, RST, HOLD, PRE, D, CAL, CLKC, DATA, DVALID
```

## Results

Every figure below comes from the schematic with estimated wire loads; none is from an extracted layout or from the
model yet. Each was printed by `signoff sim signoff/huscal.toml BENCH --corner CORNER` on the run named in the table.
Mismatch is off unless a row says otherwise.

| Row | Limit | Figure | Bench and corner | View |
|---|---|---|---|---|
| code_error_typ | at most 1 LSB | 0 LSB | converter, tt | schematic |
| code_error_corners | at most 3 LSB | see signoff/pending | converter, ss_cold and ff_hot | schematic |
| power | at most 100 uW | 18.6 uW | converter, tt | schematic |
| offset | reported | 0 LSB | converter, tt | schematic |
| comparator_1mv | at most 8 ns | 2.68 ns (tt), 3.46 ns (ss_cold), 2.52 ns (ff_hot) | comparator | schematic |
| comparator_noise (stretch) | at most 0.3 mV rms | 0.100 mV (tt), 0.074 mV (ss_cold), 0.140 mV (ff_hot), estimated from .noise | comp_noise | schematic |
| msb_code_on_chip | at most 1 cal LSB | 0.72 cal LSB, worst of 2 mismatch samples | msb_trim, tt | schematic |
| cal_step | 0.25 +-0.05 LSB | 0.252 LSB (tt), 0.252 LSB (ss_cold), 0.252 LSB (ff_hot) | cal_step | schematic |
| reset_ron | at most 2 kohm | 237 ohm (tt), 326 ohm (ss_cold), 233 ohm (ff_hot) | reset_switch | schematic |
| track_settle | at most 0.25 LSB | 0.0004 LSB (tt), 0.0006 LSB (ss_cold), 0.071 LSB (ff_hot) | track_step | schematic |
| sample_gate_stress | at most 1.65 V | 1.17 V (tt), 1.12 V (ss_cold), 1.24 V (ff_hot) | track_step | schematic |

The trim pins are held at zero in the converter bench, so the pattern converts untrimmed. The trim sequencer, the
real-number model, the SNDR rows, the logic flow and the drawn array are not built yet; signoff/pending lists them
with every row that is not met.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Verilator, Icarus Verilog, Yosys, Python 3 with pytest
(the Debian package python3-pytest), and `signoff`, the sign-off command that this project is judged by. `signoff`
is not part of this repository.

Run the converter on its eight-level pattern at the typical corner:

```
make converter
```

Run the project's tests (the measurement scripts and the Icarus testbenches of the logic):

```
make test
```

`make signoff` runs every check of `signoff/huscal.toml`. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V, analog and logic |
| VREF | input | 1.0 V reference |
| VINP, VINN | input | differential input, common mode 0.5 V, full scale +-VREF |
| CLK | input | 16 MHz, rising edge |
| RST_N | input | asynchronous reset, active low; hold it low over at least two rising edges of CLK |
| TRIM_MODE | input | high to run the measurement engine in place of conversions |
| TRIM_IN[24:0] | input | cal codes, five bits a capacitor, sign-magnitude: [24:20] is C9 and [4:0] is C5, with the sign in the top bit |
| DATA[9:0] | output | offset-binary code, floor((VINP - VINN + VREF) * 512 / VREF) |
| DVALID | output | high for one cycle in cycle 15 of each frame, while DATA holds the new code |

Until the trim sequencer is built, trim mode measures C9 alone and the code stays inside the logic.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and huscal.spice, which wires them into the macro `huscal` |
| rtl/ | sar_ctrl (frame, SAR register, cal drive, measurement engine) and its d_cosim wrapper |
| benches/ | ngspice decks and the scripts of command benches |
| tb/ | Icarus testbenches of the logic and the cosimulation map |
| tests/ | tests of the measurement scripts, and planted faults in tests/faults/ |
| signoff/ | huscal.toml, the locked huscal.limits.toml and the pending list |
| doc/ | design notes and the table of the design review |
