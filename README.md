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
model yet. The figures were printed by `signoff run signoff/huscal.toml` in the whole CI run, except the converter's
power at ss_cold and ff_hot, which `signoff sim signoff/huscal.toml converter --corner CORNER` printed. Mismatch is
off unless a row says otherwise.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| code_error_typ, code_error_corners | 1 LSB at tt, 3 LSB at every corner | 0 LSB | 0 LSB | 0 LSB |
| power | 100 uW at tt | 18.4 uW | 14.1 uW | 27.2 uW |
| offset (reported) | none | 0 LSB | 0 LSB | 0 LSB |
| comparator_1mv | 8 ns | 2.68 ns | 3.46 ns | 2.52 ns |
| comparator_noise (stretch, estimated from .noise) | 0.3 mV rms | 0.100 mV | 0.074 mV | 0.140 mV |
| msb_code_on_chip (2 mismatch samples) | 1 cal LSB | 0.72 and 0.23 cal LSB | not run | not run |
| msb_offset_move (2 mV comparator offset) | 1 cal LSB | 0 | not run | not run |
| cal_step | 0.2 to 0.3 LSB | 0.252 LSB | 0.252 LSB | 0.252 LSB |
| reset_ron | 2 kohm | 237 ohm | 326 ohm | 233 ohm |
| track_settle | 0.25 LSB | 0.0006 LSB | 0.0006 LSB | 0.071 LSB |
| sample_gate_stress (previous code 0, input at full scale) | 1.65 V | 1.16 V | 1.12 V | 1.24 V |
| converter_gate_stress (whole converter run) | 1.65 V | 1.21 V | 1.22 V | 1.27 V |
| logic_reset (unknown outputs after reset) | 0 | 0, in Icarus | | |

The trim pins are held at zero in the converter bench, so the pattern converts untrimmed. The trim sequencer, the
real-number model, the SNDR rows, the logic flow and the drawn array are not built yet. signoff/pending lists them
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
