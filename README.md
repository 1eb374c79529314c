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
VREF, VINP --> [huscal_cal_sw P, N] -- cal plates on KP, KN -+ CA (set plates sample VINP)                |
VDD  --> [huscal_vcm] --> VCM --> [huscal_cdac_sw] resets XP, XN, KP, KN                                   |
CLK, RST_N, TRIM_MODE, TRIM_IN --> [huscal_logic: sar_ctrl, trim_seq] <-----------------------------------+
                                      --> SMP, RST, HOLD, PRE, D, CAL, SEL, CLKC, DATA, DVALID, TRIM_OUT, TRIM_DONE
```

doc/datasheet.md is the user guide: pins, timing, the tester procedure of the trim, and the characteristics by
corner.

## Results

The converter, trim and block benches simulate the blocks' schematics (cells/) with huscal_array extracted from its
drawn layout (layout/huscal_array.py, capacitance only); the array's own rows come from the extraction alone. The SNDR
and pattern rows come from the real-number model (model/huscal_model.sv), whose parameters come from block runs at
the same corner on the same extracted array, and the logic rows from the RTL. Mismatch is off unless a row says
samples. Each figure names its run:

- CI: `bash .ci/run` on a clean clone with an empty HOME at commit b76fa3a, the gain-true trim. Its spec stage was
  still running when this table was written (the machine shared with other runs): every bench had finished, the faults had not, and the CI run of the submission records them.
- CI-1: the same on commit d2689e4, before the gain-true trim (green in 1,676 s).
- D: `signoff sim signoff/huscal.toml converter --corner tt --samples 2 -j 3 --out build/dev/conv_tt` at commit
  b76fa3a less the fix of its cal-gate probe names: the nominal run's transient finished and its figures were read
  from its log, and then the run stopped on those names (design notes, Probe names of the cal sampling gates).
- M: `signoff sim signoff/huscal.toml model --corner tt --out build/dev/model_tt` and, for the fault, the same on a
  copy with tests/faults/cal_n_on_vinn.patch applied.
- P: the model run on the converter's own mismatch samples (their extracted arrays and sequencer codes, from a copy of
  the converter bench that stops after the trim), converting the pattern with and without the trim word.

Rows of the specification:

| Row | Limit | tt | ss_cold | ff_hot | Run, source |
|---|---|---|---|---|---|
| code_error_typ | 1 LSB at tt | 0 LSB | | | CI; transistors, trim codes from trim_seq on the model |
| code_error_corners | 3 LSB | 0 LSB | 0 LSB | 0 LSB | CI; transistors, codes found at 27 C and 1.2 V |
| power | 100 uW at tt | 43.41 uW | 33.23 uW | 66.51 uW | CI; transistors |
| model_agreement | 1 LSB | 0 LSB | 0 LSB | 0 LSB | CI; model against transistors |
| offset (reported) | none | 0 LSB | 0 LSB | 0 LSB | CI; transistors |
| comparator_1mv | 8 ns | 2.64 ns | 3.36 ns | 2.50 ns | CI; schematic |
| comparator_noise (stretch, estimated from .noise) | 0.3 mV rms | 0.099 mV | 0.074 mV | 0.139 mV | CI; schematic |
| msb_code_on_chip (samples 1 and 2) | 1 cal LSB | 0.111, 0.061 cal LSB | | | CI; transistors |
| sndr_trimmed (95 of 100 seeds) | 56 dB | 61.10 dB | 61.06 dB | 60.71 dB | CI; model |
| sndr_trimmed_stretch | 59 dB | 61.10 dB | 61.06 dB | 60.71 dB | CI; model |
| sndr_untrimmed (reported) | none | 61.07 dB | 61.11 dB | 60.79 dB | CI; model |
| logic_bench | 0 failures | 0 (16 cases) | | | CI; RTL around the model, Icarus |
| logic_reset | 0 unknown outputs | 0 | | | CI; RTL, Icarus |
| flow_setup_slack | 0 ns | 1.389 ns, worse of the slow and fast corners | | | CI; routed logic, OpenROAD |
| flow_hold_slack | 0 ns | 0.100 ns, worse of the slow and fast corners | | | CI; routed logic, OpenROAD |
| flow_violations | 0 | 0 (2,097 cells, 31,865 um2) | | | CI; routed logic, OpenROAD |

The rows of the gain-true trim:

| Row | Limit | tt | ss_cold | ff_hot | Run, source |
|---|---|---|---|---|---|
| pattern_miss_trimmed (100 seeds) | 0.02 | 0 | 0 | 0 | CI; model |
| pattern_miss_untrimmed (reported) | none | 0 | 0 | 0 | CI; model |
| pattern_gain_trimmed (rms of 100 seeds) | 0.3 LSB of span | 0.132 | 0.169 | **0.492** | CI; model; listed miss in signoff/pending |
| pattern_gain_untrimmed (reported) | none | 0.123 | 0.170 | 0.501 | CI; model |
| trim_offset (reported, worst of 100 seeds) | none | 0.146 LSB | 0.143 LSB | 0.147 LSB | CI; model |
| cal_sample (worst bit of both sides) | 2% | 0.44% | 0.97% | 1.13% | CI; schematic drivers and switches, extracted array |
| input_leakage (1.08 V; row at ff_hot) | 0.25 LSB | | | 0.169 LSB | CI; schematic |
| vinp_tracking_current, vinn_tracking_current (reported) | none | 211, 213 nA | 134, 134 nA | 511, 479 nA | CI; schematic |
| trim_gain_change (samples 1 and 2) | 0.1 LSB of span | 0.0000, 0.0002 | | | CI; transistors (sample 1 codes 0, 0, 1, 2, 3; sample 2 0, -1, -1, -2, -4) |
| mode_entry_gate_stress | 1.65 V | | | **1.671 V** | CI; transistors; listed miss in signoff/pending |

The project's other rows:

| Row | Limit | tt | ss_cold | ff_hot | Run, source |
|---|---|---|---|---|---|
| code_error_mismatch (samples 1 and 2) | 1 LSB | 0, 0 LSB | | | CI; transistors |
| residue_error_mismatch (samples 1 and 2) | 0.5 LSB | 0.089, 0.051 LSB | | | CI; transistors; met on its third recorded attempt |
| residue_inl_mismatch (samples 1 and 2) | 0.25 LSB | 0.058, 0.033 LSB | | | CI; transistors |
| model_residue_agreement | 0.25 LSB | 0.090 LSB | 0.100 LSB | 0.077 LSB | CI; model against transistors |
| residue_error (reported, offset removed) | none | 0.110 LSB | 0.104 LSB | 0.291 LSB | CI; transistors |
| residue_gain (reported, over the span) | none | 0.056 LSB | 0.113 LSB | -0.443 LSB | CI; transistors |
| vcm_settled | 5 mV | 0.72 mV | 3.18 mV | 0.09 mV | CI |
| startup (reported) | none | 1.220 us | 1.220 us | 1.220 us | CI; one cycle later than CI-1, for the cycle 15 after reset |
| converter_gate_stress | 1.65 V | 1.356 V | 1.360 V | 1.388 V | CI; transistors, with the cal sampling switches |
| comp_offset_sigma (30 samples) | 1.42 mV | 0.929 mV | | | CI-1; schematic |
| cal_step | 0.2 to 0.3 LSB | 0.243 LSB | 0.244 LSB | 0.242 LSB | CI; schematic drivers, extracted array |
| reset_ron | 2 kohm | 237 ohm | 326 ohm | 233 ohm | CI; schematic |
| track_settle | 0.25 LSB | 0.0012 LSB | 0.0007 LSB | 0.065 LSB | CI; schematic with extracted array |
| sample_gate_stress | 1.65 V | 1.134 V | 1.091 V | 1.213 V | CI |
| share_error_pct (array) | 0.05% | 0.0028% | 0.0026% | 0.0031% | CI; extracted array |
| array_cal_step (array) | 0.2 to 0.3 LSB | 0.2432 LSB | 0.2440 LSB | 0.2423 LSB | CI; extracted array |
| array DRC, LVS | 0 errors, match | 0 errors, match | | | CI; drawn array, 193.76 um x 140.96 um |

msb_offset_move read 1 cal LSB (CI). The faults were still running in CI when this was written; the CI run of the
submission records them.

pattern_gain_trimmed misses at ff_hot, trimmed and untrimmed alike: it is the comparator's gate current at fast, hot and
high supply (design notes, Comparator gate current), a gain that the model carries from its block runs and that the
trim neither causes nor corrects. The shorter preamplifier pulse of the comparator's next change is its fix, and
signoff/pending lists it. With tests/faults/cal_n_on_vinn.patch applied (the N side's cal drivers on VINN) the same row
reads 1.495 LSB at tt (M), against 0.132 without. The planted faults comp_inputs_swapped, layout_unit_moved,
trim_walk_down and c9_column_on_c8 are as in CI-1. signoff/pending lists what is not met or not built, and CI prints it.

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
