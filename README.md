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
CLK, RST_N, TRIM_MODE, TRIM_IN --> [huscal_logic: sar_ctrl, trim_seq] <-----------------------------------+
                                      --> SMP, RST, HOLD, PRE, D, CAL, CLKC, DATA, DVALID, TRIM_OUT, TRIM_DONE
```

doc/datasheet.md is the user guide: pins, timing, the tester procedure of the trim, and the characteristics by
corner.

## Results

The converter, trim and block benches simulate the blocks' schematics (cells/) with huscal_array extracted from its
drawn layout (layout/huscal_array.py, capacitance only); the array's own rows come from the extraction alone. The SNDR
rows come from the real-number model (model/huscal_model.sv), whose parameters come from block runs at the same corner
on the same extracted array, and the logic rows from the RTL. Mismatch is off unless a row says samples. Each figure
names its run:

- CI: `bash .ci/run` on a clean clone with an empty HOME, which runs `signoff run signoff/huscal.toml` and `signoff
  run signoff/array.toml` (commit d2689e4, green in 1,676 s)
- B: `make mismatch-corners` (the converter at ss_cold and ff_hot, nominal and the same two samples, with the codes
  computed from the capacitances before the sequencer was built)
- C: `signoff sim signoff/huscal.toml converter --corner ff_hot,ss_cold --samples 0 -j 2 --out build/dev/conv7_x`
- E: `signoff sim signoff/huscal.toml msb_trim msb_offset -j 2 --out build/dev/trim`
- G: `make converter-offset` (the converter with 2 mV forced on the comparator, tt)

Rows of the specification:

| Row | Limit | tt | ss_cold | ff_hot | Run, source |
|---|---|---|---|---|---|
| code_error_typ | 1 LSB at tt | 0 LSB | | | CI; transistors, trim codes from trim_seq on the model |
| code_error_corners | 3 LSB | 0 LSB | 0 LSB | 0 LSB | CI; transistors, codes found at 27 C and 1.2 V |
| power | 100 uW at tt | 42.97 uW | 32.90 uW | 65.18 uW | CI (ss_cold and ff_hot: C); transistors |
| model_agreement | 1 LSB | 0 LSB | 0 LSB | 0 LSB | CI; model against transistors |
| offset (reported) | none | 0 LSB | 0 LSB | 0 LSB | CI; transistors |
| comparator_1mv | 8 ns | 2.64 ns | 3.36 ns | 2.50 ns | CI; schematic |
| comparator_noise (stretch, estimated from .noise) | 0.3 mV rms | 0.099 mV | 0.074 mV | 0.139 mV | CI; schematic |
| msb_code_on_chip (samples 1 and 2) | 1 cal LSB | 0.35, 0.556 cal LSB | | | CI; transistors |
| sndr_trimmed (95 of 100 seeds) | 56 dB | 61.14 dB | 61.23 dB | 60.65 dB | CI; model |
| sndr_trimmed_stretch | 59 dB | 61.14 dB | 61.23 dB | 60.65 dB | CI; model |
| sndr_untrimmed (reported) | none | 60.97 dB | 61.02 dB | 60.67 dB | CI; model |
| logic_bench | 0 failures | 0 | | | CI; RTL around the model, Icarus |
| logic_reset | 0 unknown outputs | 0 | | | CI; RTL, Icarus |
| flow_setup_slack | 0 ns | 1.446 ns, worse of the slow and fast corners | | | CI; routed logic, OpenROAD |
| flow_hold_slack | 0 ns | 0.121 ns, worse of the slow and fast corners | | | CI; routed logic, OpenROAD |
| flow_violations | 0 | 0 (1,783 cells, 27,443 um2) | | | CI; routed logic, OpenROAD |

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | Run, source |
|---|---|---|---|---|---|
| model_residue_agreement | 0.25 LSB | 0.090 LSB | 0.100 LSB | 0.063 LSB | CI; model against transistors |
| code_error_mismatch (samples 1 and 2) | 1 LSB | 0.75, 0 LSB | | | CI; transistors |
| residue_error_mismatch (samples 1 and 2) | 0.5 LSB | **0.794**, 0.288 LSB | | | CI; listed miss in signoff/pending |
| residue_inl_mismatch (samples 1 and 2) | 0.25 LSB | 0.074, 0.050 LSB | | | CI |
| residue_error (reported, offset removed) | none | 0.123 LSB | 0.122 LSB | 0.170 LSB | CI; transistors |
| residue_gain (reported, over the span) | none | 0.297 LSB | 0.355 LSB | -0.173 LSB | CI; transistors |
| vcm_settled | 5 mV | 0.75 mV | 3.35 mV | 0.07 mV | CI |
| startup (reported) | none | 1.157 us | 1.157 us | 1.157 us | CI |
| converter_gate_stress | 1.65 V | 1.357 V | 1.361 V | 1.357 V | CI |
| comp_offset_sigma (30 samples) | 1.42 mV | 0.929 mV | | | CI; schematic |
| cal_step | 0.2 to 0.3 LSB | 0.243 LSB | 0.244 LSB | 0.242 LSB | CI; schematic drivers, extracted array |
| reset_ron | 2 kohm | 237 ohm | 326 ohm | 233 ohm | CI; schematic |
| track_settle | 0.25 LSB | 0.0014 LSB | 0.0008 LSB | 0.041 LSB | CI; schematic with extracted array |
| sample_gate_stress | 1.65 V | 1.135 V | 1.121 V | 1.215 V | CI |
| input_leakage (1.08 V; row at ff_hot) | 0.25 LSB | | | 0.080 LSB | CI |
| msb_offset_move (2 mV comparator offset) | 1 cal LSB | 1 cal LSB | | | CI; transistors |
| share_error_pct (array) | 0.05% | 0.0028% | 0.0026% | 0.0031% | CI; extracted array |
| array_cal_step (array) | 0.2 to 0.3 LSB | 0.2432 LSB | 0.2440 LSB | 0.2423 LSB | CI; extracted array |
| array DRC, LVS | 0 errors, match | 0 errors, 2354 devices and 67 ports match | | | CI; drawn array, 193.76 um x 140.96 um |

The planted faults each fail their row in the CI run: comp_inputs_swapped (comparator_1mv), layout_unit_moved (LVS of
the array), trim_walk_down (logic_bench, 7 failed cases) and c9_column_on_c8 (sndr_trimmed, 34.2 to 34.3 dB on the
model of the redrawn array). With 2 mV forced on the comparator (run G) every code of the pattern moves one step down
and the residue error stays at 0.038 LSB (0.035 LSB without). The shortest benches and the converter were also run at
six crossings of the specification's ranges by `make crossings`, and the converter's mismatch samples at ss_cold and
ff_hot by run B; doc/design-notes.md has their tables. signoff/pending lists the one row that is not met
(residue_error_mismatch), and CI prints it. The plots of the datasheet (doc/*.png) were drawn by `make plots` from the
CI run's folders and from `make comp-sweep`.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with pytest and numpy (the Debian packages python3-pytest and
python3-numpy), a Python with the `klayout` module (named by `$PYTHON_EXE`), and `signoff`, the sign-off command that
this project is judged by and that it needs. `signoff` is not part of this repository; the last line of its output is
the verdict, and only SIGNOFF PASS is signed off. The plots of the datasheet also need python3-matplotlib.

Run the converter on its eight-level pattern at the typical corner:

```
make converter
```

The bench finds its trim codes with trim_seq driving the real-number model of the same extracted array at 27 C and
1.2 V, applies them to the trim pins, runs the whole circuit on transistors, and then runs the model on the same
pattern. `make model` runs the model bench (100 mismatch seeds, trim, a coherent sine and its SNDR) at the typical
corner, `make flow` the logic through the OpenROAD flow, and `bash tb/logic_bench.sh` the logic's self-checking bench
around the model.

Draw huscal_array (build/gds/huscal_array.gds) with the kit's KLayout Python module, which `$PYTHON_EXE` must
provide (`make layout`). The converter, trim, model and cal-step benches simulate its extraction, so every bench
target draws it first.

Outside CI, `make crossings` runs the shortest benches and the converter at six crossings of the specification's
ranges (benches/crossings.toml), `make mismatch-corners` the converter's two mismatch samples at ss_cold and ff_hot,
and `make converter-offset` the converter with 2 mV forced on the comparator. After a sign-off run, `make plots` draws
the datasheet's plots from its run folders in build/signoff/huscal/spec/.

Run the project's tests (the measurement scripts, the model's tests and the Icarus testbenches of the logic):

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
| TRIM_MODE | input | high to run the trim of C5 to C9 |
| TRIM_IN[24:0] | input | cal codes of every conversion, five bits a capacitor, sign-magnitude: [24:20] is C9 and [4:0] is C5, with the sign in the top bit; taken at the start of each frame |
| DATA[9:0] | output | offset-binary code, floor((VINP - VINN + VREF) * 512 / VREF) |
| DVALID | output | high for one cycle in cycle 15 of each frame, while DATA holds the new code |
| TRIM_OUT[24:0] | output | the codes that the last complete trim found, in the format of TRIM_IN |
| TRIM_DONE | output | high once a trim has completed |

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, huscal.spice, which wires them into the macro `huscal`, and the d_cosim subcircuits of the logic |
| layout/ | huscal_array.py, the klayout.db script that draws the capacitor array, and plot_layout.py, which draws doc/huscal_array.png from its GDS |
| rtl/ | sar_ctrl (frame, SAR register, cal drive, measurement engine), trim_seq (the trim walk), huscal_logic (the logic top) and the d_cosim wrappers |
| model/ | huscal_model, the real-number model of huscal_core, and its text helpers |
| benches/ | ngspice decks, the scripts of command benches, the block runs that give the model its parameters, and the model bench |
| tb/ | Icarus testbenches of the logic, the logic bench around the model, the model's harness and the cosimulation maps |
| flow/ | the OpenROAD flow's configuration, constraints and the script that runs and times it |
| tests/ | tests of the measurement scripts, the model and the spectrum, and planted faults in tests/faults/ |
| signoff/ | huscal.toml, array.toml (the drawn array), the locked huscal.limits.toml and the pending list |
| doc/ | datasheet, design notes, the table of the design review, and the plots with the script that draws them |
