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

The converter, trim and block benches simulate the blocks' schematics (cells/) with huscal_array extracted from its
drawn layout (layout/huscal_array.py, capacitance only); the array's own rows come from the extraction alone. Nothing
here comes from the model, which is not built yet. Mismatch is off unless a row says samples. Each figure names its
run:

- A: `signoff sim signoff/huscal.toml converter --corner tt -j 1 --out build/dev/conv_tt` (nominal and two samples)
- B: `make mismatch-corners` (the converter at ss_cold and ff_hot, nominal and the same two samples)
- C: `signoff sim signoff/huscal.toml comparator comp_noise cal_step reset_switch track_step input_leakage --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/dev/short`
- D: `signoff sim signoff/huscal.toml comp_offset --corner tt -j 1 --out build/dev/off_tt` (30 samples)
- E: `signoff sim signoff/huscal.toml msb_trim msb_offset -j 2 --out build/dev/trim`
- F: `signoff sim signoff/array.toml array_weights --corner CORNER`, and `signoff run signoff/array.toml`
- G: `make converter-offset` (the converter with 2 mV forced on the comparator, tt)

| Row | Limit | tt | ss_cold | ff_hot | Run, source |
|---|---|---|---|---|---|
| code_error_typ, code_error_corners | 1 LSB at tt, 3 LSB at every corner | 0 LSB | 0 LSB | 0 LSB | A, B; schematic with extracted array |
| code_error_mismatch (samples 1 and 2) | 1 LSB | 0.75, 0.875 LSB | 0.75, 0.875 LSB | 0.625, 0 LSB | A, B |
| residue_error (reported, offset removed) | none | 0.035 LSB | 0.009 LSB | 0.290 LSB | A, B |
| residue_gain (reported, over the span) | none | -0.071 LSB | -0.015 LSB | -0.538 LSB | A, B (ss_cold and ff_hot: the same residues through measure.residue_summary) |
| residue_inl_mismatch (samples 1 and 2) | 0.25 LSB | 0.097, 0.056 LSB | 0.101, 0.061 LSB | 0.131, 0.072 LSB | A, B |
| residue_error_mismatch (samples 1 and 2) | 0.5 LSB | **0.549**, 0.077 LSB | **0.522**, 0.072 LSB | **0.813**, 0.301 LSB | A, B; listed miss in signoff/pending: the gain that the trim's reference leaves |
| offset (reported) | none | 0 LSB | 0 LSB | 0 LSB | A, B |
| power | 100 uW at tt | 42.9 uW | 32.9 uW | 65.1 uW | A, B |
| vcm_settled | 5 mV | 0.75 mV | 3.35 mV | 0.07 mV | A, B |
| startup (reported) | none | 1.157 us | 1.157 us | 1.157 us | A, B |
| converter_gate_stress | 1.65 V | 1.357 V | 1.361 V | 1.357 V | A, B |
| comparator_1mv | 8 ns | 2.64 ns | 3.36 ns | 2.50 ns | C; schematic |
| comparator_noise (stretch, estimated from .noise) | 0.3 mV rms | 0.099 mV | 0.074 mV | 0.139 mV | C; schematic |
| comp_offset_sigma (30 samples) | 1.42 mV | 0.929 mV | | | D; schematic |
| cal_step | 0.2 to 0.3 LSB | 0.243 LSB | 0.244 LSB | 0.242 LSB | C; schematic drivers, extracted array |
| reset_ron | 2 kohm | 237 ohm | 326 ohm | 233 ohm | C; schematic |
| track_settle | 0.25 LSB | 0.0014 LSB | 0.0008 LSB | 0.041 LSB | C; schematic with extracted array |
| sample_gate_stress | 1.65 V | 1.135 V | 1.121 V | 1.215 V | C |
| input_leakage (1.08 V; row at ff_hot) | 0.25 LSB | 0.0069 LSB | 0.0062 LSB | 0.080 LSB | C |
| msb_code_on_chip (samples 1 and 2) | 1 cal LSB | 0.35, 0.556 cal LSB | | | E; schematic with extracted array |
| msb_offset_move (2 mV comparator offset) | 1 cal LSB | 1 cal LSB | | | E |
| share_error_pct (array) | 0.05% | 0.0028% | 0.0026% | 0.0031% | F; extracted array |
| array_cal_step (array) | 0.2 to 0.3 LSB | 0.2432 LSB | 0.2440 LSB | 0.2423 LSB | F; extracted array |
| array DRC, LVS | 0 errors, match | 0 errors, 2354 devices and 67 ports match | | | F; drawn array, 193.76 um x 140.96 um |
| logic_reset (unknown outputs after reset) | 0 | 0, in Icarus | | | `signoff run` |

With 2 mV forced on the comparator (run G) every code of the pattern moves one step down and the residue error stays
at 0.038 LSB (0.035 LSB without). The shortest benches and the converter were also run at six crossings of the
specification's ranges by `make crossings`; doc/design-notes.md has their table. The trim codes of every converter
run are computed from that run's own extracted capacitances until the trim sequencer is built. The trim sequencer,
the real-number model, the SNDR rows, the logic flow and the datasheet are not built yet; signoff/pending lists them
with every row that is not met, and CI prints that list.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Verilator, Icarus Verilog, Yosys, Python 3 with pytest
(the Debian package python3-pytest), a Python with the `klayout` module (named by `$PYTHON_EXE`), and `signoff`, the sign-off command that
this project is judged by and that it needs. `signoff` is not part of this repository; the last line of its output is
the verdict, and only SIGNOFF PASS is signed off.

Run the converter on its eight-level pattern at the typical corner:

```
make converter
```

Draw huscal_array (build/gds/huscal_array.gds) with the kit's KLayout Python module, which `$PYTHON_EXE` must
provide (`make layout`). The converter, trim and cal-step benches simulate its extraction, so every bench target
draws it first.

Outside CI, `make crossings` runs the shortest benches and the converter at six crossings of the specification's
ranges (benches/crossings.toml), `make mismatch-corners` the converter's two mismatch samples at ss_cold and ff_hot,
and `make converter-offset` the converter with 2 mV forced on the comparator.

Run the project's tests (the measurement scripts and the Icarus testbenches of the logic):

```
make test
```

`make signoff` runs every check of `signoff/huscal.toml`; `signoff run signoff/array.toml` signs off the drawn array
(DRC, LVS, extraction and its weights). Its last line is the verdict, and only SIGNOFF PASS is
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
| layout/ | huscal_array.py, the klayout.db script that draws the capacitor array, and plot_layout.py, which draws doc/huscal_array.png from its GDS |
| rtl/ | sar_ctrl (frame, SAR register, cal drive, measurement engine) and its d_cosim wrapper |
| benches/ | ngspice decks and the scripts of command benches |
| tb/ | Icarus testbenches of the logic and the cosimulation map |
| tests/ | tests of the measurement scripts, and planted faults in tests/faults/ |
| signoff/ | huscal.toml, array.toml (the drawn array), the locked huscal.limits.toml and the pending list |
| doc/ | design notes, the table of the design review and the layout plot |
