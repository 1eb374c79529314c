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
VREF, VINP --> [huscal_cal_sw P, N] -- cal and dither plates on KP, KN -+ CA (set plates sample VINP)     |
VDD  --> [huscal_vcm] --> VCM --> [huscal_cdac_sw] resets XP, XN, KP, KN                                   |
CLK, RST_N, TRIM_MODE, TRIM_IN --> [huscal_logic: sar_ctrl, trim_seq] <-----------------------------------+
                                      --> SMP, RST, HOLD, PRE, D, CAL, SEL, DTH, CLKC, DATA, DVALID, TRIM_OUT, TRIM_DONE
```

doc/datasheet.md is the user guide: pins, timing, the tester procedure of the trim, and the characteristics by
corner.

## Results

The converter, trim and block benches simulate the blocks' schematics (cells/) with huscal_array extracted from its
drawn layout (layout/huscal_array.py, capacitance only); the array's own rows come from the extraction alone. The SNDR,
pattern and trim-precision rows come from the real-number model (model/huscal_model.sv), whose parameters come from
block runs at the same corner on the same extracted array, and the logic rows from the RTL. Mismatch is off unless a
row says samples. Each figure names its run:

- R: single benches on the tree of the dithered trim, before its commit: `make converter` (tt), `signoff sim
  signoff/huscal.toml converter --corner CORNER --samples 0` at ss_cold and ff_hot, `signoff sim
  signoff/huscal.toml model --corner CORNER` at each corner, `signoff sim signoff/huscal.toml msb_trim --corner tt
  --samples 2 -j 2`, `signoff sim signoff/huscal.toml mode_entry --corner ff_hot`, `make flow`, `signoff run
  signoff/array.toml`, and `signoff sim signoff/huscal.toml BENCH --corner CORNER` for switch_stress, power_up,
  dither_step, track_step, input_leakage (at 1.08 V), cal_step and reset_switch.
- CI-2: `bash .ci/run` on a clean clone at commit b76fa3a, the gain-true trim, before the dither and the bootstrap's
  new turn-off. Its figures stand where a row was not run again; they are marked as such.
- M: the model bench on a copy with tests/faults/cal_n_on_vinn.patch applied, at b76fa3a.

Rows of the specification:

| Row | Limit | tt | ss_cold | ff_hot | Run, source |
|---|---|---|---|---|---|
| code_error_typ | 1 LSB at tt | 0 LSB | | | R; transistors, trim codes from trim_seq on the model |
| code_error_corners | 3 LSB | 0 LSB | 0 LSB | 0 LSB | R; transistors, codes found at 27 C and 1.2 V |
| power | 100 uW at tt | 43.39 uW | 33.24 uW | 66.57 uW | R; transistors |
| model_agreement | 1 LSB | 0 LSB | 0 LSB | 0 LSB | R; model against transistors |
| offset (reported) | none | 0 LSB | 0 LSB | 0 LSB | R; transistors |
| comparator_1mv | 8 ns | 2.64 ns | 3.36 ns | 2.50 ns | CI-2 (comparator unchanged); schematic |
| comparator_noise (stretch, estimated from .noise) | 0.3 mV rms | 0.099 mV | 0.074 mV | 0.139 mV | CI-2 (comparator unchanged); schematic |
| msb_code_on_chip (samples 1 and 2) | 1 cal LSB | 0.873, 0.122 cal LSB | | | R; transistors, one undithered pair |
| sndr_trimmed (95 of 100 seeds) | 56 dB | 61.13 dB | 61.11 dB | 60.81 dB | R; model |
| sndr_trimmed_stretch | 59 dB | 61.13 dB | 61.11 dB | 60.81 dB | R; model |
| sndr_untrimmed (reported) | none | 61.00 dB | 60.95 dB | 60.74 dB | R; model |
| logic_bench | 0 failures | 0 (17 cases) | | | R; RTL around the model, Icarus |
| logic_reset | 0 unknown outputs | 0 | | | R; RTL, Icarus |
| flow_setup_slack | 0 ns | 1.441 ns, worse of the slow and fast corners | | | R; routed logic, OpenROAD |
| flow_hold_slack | 0 ns | 0.121 ns, worse of the slow and fast corners | | | R; routed logic, OpenROAD |
| flow_violations | 0 | 0 (2,405 cells, 36,159 um2) | | | R; routed logic, OpenROAD |

The rows of the gain-true trim and the trim's precision:

| Row | Limit | tt | ss_cold | ff_hot | Run, source |
|---|---|---|---|---|---|
| trim_c9_code (seeds of 100 with C9 beyond 1 cal LSB of trim_walk) | 1 | 0 | 0 | 0 | R; model |
| trim_c9_code_half_noise | 1 | 0 | 0 | 0 | R; model, comparator noise halved |
| found minus computed, rms for C5 to C9 (reported) | none | 0, 0.14, 0.28, 0.39, 0.53 | 0, 0.14, 0.17, 0.41, 0.51 | 0, 0.14, 0.22, 0.40, 0.52 | R; model, cal LSB |
| trim time (reported) | none | 9,760 cycles from TRIM_MODE to TRIM_DONE | | | R; model |
| pattern_miss_trimmed (100 seeds) | 0.02 | 0 | 0 | 0 | R; model |
| pattern_miss_untrimmed (reported) | none | 0 | 0 | 0 | R; model |
| pattern_gain_trimmed (rms of 100 seeds) | 0.3 LSB of span | 0.125 | 0.158 | **0.522** | R; model; listed miss in signoff/pending |
| pattern_gain_untrimmed (reported) | none | 0.132 | 0.179 | 0.497 | R; model |
| trim_offset (reported, worst of 100 seeds) | none | 0.145 LSB | 0.141 LSB | 0.151 LSB | R; model |
| cal_sample (worst bit of both sides) | 2% | 0.59% | 0.97% | 1.13% | R at tt, CI-2; schematic drivers and switches, extracted array |
| input_leakage (1.08 V; row at ff_hot) | 0.25 LSB | | | 0.178 LSB | R; schematic |
| vinp_tracking_current, vinn_tracking_current (reported) | none | 211, 213 nA | 134, 134 nA | 511, 479 nA | CI-2; schematic |
| trim_gain_change (samples 1 and 2) | 0.1 LSB of span | 0.0000, 0.0002 | | | CI-2; transistors |
| trim_gain_change on the word +2, -3, +1, -2, +3 (nominal die) | 0.1 LSB of span | 0.0057 | | | R (`make converter-mixed`); transistors |
| mode_entry_gate_stress (gate, drain, source) | 1.65 V | | | **1.680 V** | R; transistors; listed miss in signoff/pending |

The dither plates, the bootstrap's turn-off and the power-up order:

| Row | Limit | tt | ss_cold | ff_hot | Run, source |
|---|---|---|---|---|---|
| array_dither_0, _1, _2 (cal steps) | 1/8, 1/4, 1/2 +-25% | 0.126, 0.259, 0.528 | 0.126, 0.258, 0.526 | 0.126, 0.260, 0.531 | R; extracted array |
| dither_weights (worst departure from the extracted weights) | 25% | 2.7% | 2.5% | 2.9% | R; schematic drivers, extracted array |
| dither_order (RST edge to the dither plates) | 0.3 ns | 0.89 ns | 0.92 ns | 1.09 ns | R; schematic |
| dither_stress | 1.65 V | 1.21 V | 1.13 V | 1.32 V | R; schematic |
| switch_terminal_stress (gate, drain, source) | 1.65 V | 1.572 V | 1.515 V | 1.564 V | R; schematic |
| switch_bulk_stress (every terminal pair) | 1.65 V | **2.041 V** | **1.960 V** | **2.110 V** | R; schematic; listed miss in signoff/pending |
| power_up_reference (VREF peak against the precharge's) | 1 | 0.0018 | 0.0025 | 0.0245 | R; schematic, extracted array |

The project's other rows:

| Row | Limit | tt | ss_cold | ff_hot | Run, source |
|---|---|---|---|---|---|
| code_error_mismatch (samples 1 and 2) | 1 LSB | 0, 0 LSB | | | CI-2; transistors |
| residue_error_mismatch (samples 1 and 2) | 0.5 LSB | 0.089, 0.051 LSB | | | CI-2; transistors; met on its third recorded attempt |
| residue_inl_mismatch (samples 1 and 2) | 0.25 LSB | 0.058, 0.033 LSB | | | CI-2; transistors |
| model_residue_agreement | 0.25 LSB | 0.089 LSB | 0.099 LSB | 0.083 LSB | R; model against transistors |
| residue_error (reported; pattern codes 64 to 960 in steps of 128, offset removed) | none | 0.034 LSB | 0.008 LSB | 0.311 LSB | R; transistors |
| residue_gain (reported; over the span, from a line fitted over the same codes) | none | -0.070 LSB | -0.012 LSB | -0.577 LSB | R; transistors |
| vcm_settled | 5 mV | 0.68 mV | 3.13 mV | 0.06 mV | R |
| startup (reported) | none | 1.220 us | 1.220 us | 1.220 us | R |
| converter_gate_stress (gate, drain, source of the switches' devices) | 1.65 V | 1.502 V | 1.418 V | 1.537 V | R; transistors |
| comp_offset_sigma (30 samples) | 1.42 mV | 0.929 mV | | | CI-1 at d2689e4; schematic |
| cal_step | 0.2 to 0.3 LSB | 0.241 LSB | 0.244 LSB | 0.242 LSB | R at tt, CI-2; schematic drivers, extracted array |
| reset_ron | 2 kohm | 237 ohm | 326 ohm | 233 ohm | R at tt, CI-2; schematic |
| track_settle | 0.25 LSB | 0.0014 LSB | 0.0007 LSB | 0.073 LSB | R at tt and ff_hot, CI-2; schematic with extracted array |
| sample_gate_stress | 1.65 V | 1.133 V | 1.091 V | 1.214 V | R at tt and ff_hot, CI-2 |
| share_error_pct (array) | 0.05% | 0.0028% | 0.0026% | 0.0031% | R; extracted array |
| array_cal_step (array) | 0.2 to 0.3 LSB | 0.2417 LSB | 0.2425 LSB | 0.2407 LSB | R; extracted array |
| array DRC, LVS | 0 errors, match | 0 errors, match | | | R; drawn array, 193.76 um x 143.36 um |

msb_code_on_chip measures C9 alone on transistors from one pair of roles without dither, so it keeps the rounding of a
single search: sample 1 read raw results -3 and -2, code 1 against a computed +0.13. The dithered average over many
pairs is what the trim uses, and the model rows above judge it.

pattern_gain_trimmed misses at ff_hot, trimmed and untrimmed alike: it is the comparator's gate current at fast, hot and
high supply (design notes, Comparator gate current), a gain that the model carries from its block runs and that the
trim neither causes nor corrects. The shorter preamplifier pulse of the comparator's next change is its fix, and
signoff/pending lists it with the fault cal_n_on_vinn, whose row therefore fails without the fault at ff_hot. With
tests/faults/cal_n_on_vinn.patch applied (the N side's cal drivers on VINN) the same row read 1.495 LSB at tt (M),
against 0.132 without. The bulk pairs of the bootstrapped switches exceed 1.65 V (design notes, Bulk pairs of the
bootstrapped switches), which signoff/pending lists. signoff/pending lists what is not met or not built, and CI prints
it.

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
pattern. It takes about 30 minutes. The bench's progress lines appear as it runs, each long ngspice run with the
transient time it simulates and, once done, its run time. The rows' figures follow at the end, with the run folder
(build/converter/spec/converter/tt). The command exits with 0 when every row of the bench is met, and with a
non-zero status when a row is marked missed or not measured, a miss that signoff/pending lists included.
`make converter-mismatch` runs the converter's two mismatch samples at the typical corner as CI does, which takes
about an hour and prints its figures at the end. `make model` runs the model bench (100 mismatch seeds, trim, a coherent sine and its SNDR) at the typical
corner, `make flow` the logic through the OpenROAD flow, and `bash tb/logic_bench.sh` the logic's self-checking bench
around the model.

Draw huscal_array (build/gds/huscal_array.gds) with the kit's KLayout Python module, which `$PYTHON_EXE` must
provide (`make layout`). The converter, trim, model and cal-step benches simulate its extraction, so every bench
target draws it first.

Outside CI, `make crossings` runs the shortest benches and the converter at six crossings of the specification's
ranges (benches/crossings.toml), `make mismatch-corners` the converter's two mismatch samples at ss_cold and ff_hot,
`make converter-offset` the converter with 2 mV forced on the comparator, and `make converter-mixed` the nominal die
with a trim word of both signs, with and without it. After a sign-off run, `make plots` draws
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
