# huscal datasheet

huscal is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on IHP SG13G2. It samples on the bottom plates of a
binary capacitor DAC of 1024 unit capacitors a side and converts in 16 cycles of a 16 MHz clock, from one supply of
1.08 V to 1.32 V between -40 C and 125 C, with a 1.0 V reference. Its five largest capacitors (C5 to C9) each carry a
5-bit calibration array, which you set once in production with the built-in trim: the macro measures each of them
against the sum of the capacitors below it, with its own comparator, and hands you 25 code bits to store and apply.

The macro draws 43.4 uW at 1.2 V and 27 C (analog blocks and reference, logic excluded). Its drawn capacitor array
measures 193.76 um by 143.36 um with the dither plates.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V, analog and logic |
| VREF | input | 1.0 V reference; it charges the DAC plates, so drive it from a low impedance |
| VINP, VINN | input | differential input, common mode 0.5 V, full scale +-VREF (2 V peak to peak) |
| CLK | input | 16 MHz; every register takes the rising edge |
| RST_N | input | asynchronous reset, active low; hold it low over at least two rising edges of CLK and release it away from a rising edge, since it has no synchroniser |
| TRIM_MODE | input | high to run the trim; passes a two-flop synchroniser |
| TRIM_IN[24:0] | input | cal codes used by every conversion, five bits a capacitor in sign-magnitude: [4:0] is C5 and [24:20] is C9, with the sign in the top bit of each field |
| DATA[9:0] | output | offset-binary code of the last conversion |
| DVALID | output | high for one cycle when DATA holds a new code |
| TRIM_OUT[24:0] | output | the codes that the last complete trim found, in the format of TRIM_IN; 0 until a trim completes |
| TRIM_DONE | output | high once a trim has completed, until reset or the next rising TRIM_MODE |

## Conversion

The output code is floor((VINP - VINN + VREF) x 512 / VREF), clamped to 0 and 1023, so one LSB is 1.953 mV. A
conversion frame takes 16 cycles (1 us), and the frames follow each other with no gap. Cycles are numbered by the
rising edge that starts them.

```
edge      15    0     1     2     3     4     5   ...  13    14    15    0
CLK      _/‾\__/‾\__/‾\__/‾\__/‾\__/‾\__/‾\__ ... _/‾\__/‾\__/‾\__/‾\__/‾\_
PRE      _/‾‾‾‾\_____________________________ ... ______________/‾‾‾‾\____   plates to VREF
RST      _/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________ ... ______________/‾‾‾‾‾‾‾‾‾   top plates to VCM
SMP      _______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____ ... ________________________   tracking
CLKC     ____________________________/‾\__/‾ ... \_/‾\_____________________   decisions, cycles 4 to 13
DVALID   ____________________________________ ... ______________/‾‾‾‾\____
DATA     ====================================  ... ==============X new code
```

The input is tracked in cycles 0 to 2 (187.5 ns) and sampled at rising edge 3, where the top-plate reset opens. From
edge 4 the DAC places one trial a cycle, the comparator decides in the low phase of cycles 4 to 13, and the register
takes each decision at the next rising edge. DATA and DVALID change just after edge 15 and are valid at least 12.5 ns
before the next rising edge, which the constraints of the logic flow hold. DATA holds until the next edge 15. In cycle
15 every bottom plate is precharged to VREF, so no sampling switch sees more than 1.36 V between its gate and a
terminal.

Your input source sees the bottom plates (about 2.2 pF a side) through the sampling switches while SMP is high. The
converter's runs use 1 kohm a side; a full-scale step between two frames settles to 0.0014 LSB at tt and 0.041 LSB at
ff, 125 C (track_settle). Leakage while tracking and holding at ff, 125 C and 1.08 V moves a full-scale input by 0.080
LSB (input_leakage).

### Start-up

After VDD rises, VCM (0.6 VDD, from a divider with a time constant of 0.2 us at tt and 0.32 us at ss_cold) must
settle before the codes do. In the converter's runs, with VDD ramped from 0 V in 100 ns and RST_N released 0.19 us
later, the first code within 1 LSB of the settled one came with the DVALID at 1.220 us at every corner (startup).
Discard the first frame after power-up.

### Power-up order

Bring VDD up first, and keep VREF at most VDD + 0.3 V at all times, also while VDD ramps and when it is switched off.
The pull-ups of the plate drivers have their sources on VREF and their wells on VDD, so a VREF above VDD forward-biases
their source-to-well junctions and drives current from VREF into VDD (milliamperes with VDD at 0 V and VREF at 1.0 V).
With VDD ramped from 0 V over 10 us and VREF following it at min(1.0 V, VDD + 0.3 V) through 20 ohm, the largest VREF
current was 6.8 uA at tt, 7.5 uA at ss_cold and 114 uA at ff_hot (bench power_up, schematic with the extracted array),
against the 3 to 4.6 mA that the cycle-15 precharge draws from VREF in the same runs.

## Trim

The trim sets the cal codes of C5 to C9 at 27 C and 1.2 V, once, and the codes then hold over the whole range of
temperature and supply. It corrects the mismatch of the main capacitors, not the converter's offset.

The trim is gain-true. In every conversion frame each cal plate whose bit is set tracks VINP with the main plates
while SMP is high and is handed back to its driver after SMP falls, so the input is sampled on the same trimmed
weights with which the DAC converts. A positive code's plates sit on the P side and add their weight to the input as
they add it to the DAC; a negative code's plates sit on the N side and, since both sides' cal plates take VINP,
subtract it from both. The trim word therefore changes the converter's linearity and leaves its gain where the
untrimmed array puts it. The set plates also take half the summed correction from the input common mode, but the
corrected DAC's mid-scale moves by as much, so the converter's offset hardly moves (see the table below). No cal plate
samples in trim mode.

### Tester procedure

1. Power the part at 1.2 V and 27 C with VREF at 1.0 V and CLK at 16 MHz. Hold RST_N low over at least two rising
   edges of CLK, then release it. The inputs are not used during the trim; keep them within the common-mode range.
2. Raise TRIM_MODE. The sequencer starts no earlier than 160 cycles (10 us) after the release of reset, which lets
   VCM settle (over 30 of its time constants at the slowest corner); you may raise TRIM_MODE at once.
3. Wait for TRIM_DONE. With TRIM_MODE high from reset it rises 9,759 cycles (610 us) after the release of reset;
   raised later, TRIM_MODE takes 3 cycles through its synchroniser, and the trim then takes 9,596 cycles (600 us).
   Give the tester a limit of 12,000 cycles and fail a part that does not reach TRIM_DONE within it.
4. Read TRIM_OUT[24:0] and store the 25 bits in the chip's non-volatile memory.
5. Lower TRIM_MODE, and drive TRIM_IN with the stored bits from then on, whenever the part is powered. Conversions run
   with whatever TRIM_IN holds, also while TRIM_MODE stays high after TRIM_DONE.

For each capacitor, from C5 up to C9, the sequencer runs a number of pairs of measurements: 64 for C5 and C6, 32 for
C7 and 16 for C8 and C9, since the carry weighs the lower capacitors' errors 8, 4 and 2 times into C9's code. In the
first role of a pair the capacitor is preset high against the lower group, released and swapped, and its cal array
searched until the comparator nulls the residue; the second role swaps the two. The difference of the two results
cancels the comparator's offset and the reset's charge injection. Each search resolves whole cal steps, so three
dither plates on the P side (an eighth, a quarter and a half of a cal step) step with the swap by a level that cycles
through the eight eighths across the pairs, the same in both roles of a pair. The averaged difference then resolves a
small fraction of a cal step without relying on the comparator's noise. The sequencer sums the differences, adds the
remainder that the capacitors below it left, rounds to the nearest code and carries the new remainder upward, so that
each trimmed capacitor comes to its binary multiple of the bottom group (C0 to C4 and the dummy).

### Codes at the end of the range

Each field of TRIM_OUT spans -15 to +15 cal steps of about 0.243 LSB, so +-3.65 LSB. A field at +15 (01111) or -15
(11111) means that the capacitor's error reached the end of the range. The code is still applied in full, and what is
beyond the range is carried into the next capacitor's target; an error left on C9 stays in the codes at the MSB
transition. The capacitor errors of the kit's matching are about 0.2 LSB rms on C9, so a field at the end of its
range points to a defect: screen such a part with a linearity test.

### Mode changes

| Event | Result |
|---|---|
| TRIM_MODE falls during a trim | The trim stops, TRIM_OUT reads 0 and TRIM_DONE stays low. Conversions resume, and the first DVALID after that ends a whole frame. Raise TRIM_MODE again to restart from C5. |
| TRIM_MODE rises again after a trim | TRIM_OUT and TRIM_DONE clear, and the trim restarts from C5. |
| RST_N falls during a conversion | Every output goes to its reset value at once: DATA 0, DVALID low, TRIM_OUT 0, TRIM_DONE low. Every sampling, reset and precharge switch opens and the plate drivers let go, so the plates and top plates keep their charge while RST_N is low. The first edge after release starts a whole cycle 15, and the first DVALID after release ends a whole frame. |
| TRIM_IN changes during a conversion | TRIM_IN is taken at edge 0 of each frame, together with the choice of the cal plates that sample, so the conversion in progress keeps the codes that it started with and the next frame uses the new ones. |
| TRIM_MODE is high | No cal plate samples, also in the conversion frames that run before the trim starts and after TRIM_DONE. The plates sample again from the first frame that starts after TRIM_MODE falls. Only in the first frame after a reset release with TRIM_MODE already high do the plates sample, for the three edges that the synchroniser takes. |

Every frame sequence starts with a whole cycle 15, in which RST is on, every main plate is at VREF and every cal
plate is low: the first edge after the release of reset starts one, and so does leaving a measurement, whether the
trim ended or TRIM_MODE fell. SMP therefore never rises on a plate left at VSS, and the first frame after reset
starts at the second rising edge of CLK after the release.

## Electrical characteristics

The converter, trim and block runs simulate the blocks' schematics with the capacitor array extracted from its drawn
layout; the SNDR and the pattern over mismatch seeds come from the real-number model, whose parameters come from block
runs at the same corner. Corners: tt (1.2 V, 27 C); ss_cold (slow devices, 1.08 V, -40 C, worst-case resistors and
capacitors); ff_hot (fast devices, 1.32 V, 125 C, best-case resistors and capacitors). The README's results table
names the run behind every figure: R are the single benches of the dithered trim, CI-2 the clean-clone run of the
gain-true trim before it (the figures of a row not run again), CI-1 the run before that, P the model on the
converter's own mismatch samples. An empty cell was not recorded by those runs.

| Parameter | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Worst code of the eight-level pattern, offset removed | 0 LSB | 0 LSB | 0 LSB | transistors (R), trim codes from the model |
| Worst residue error of the pattern (codes 64 to 960 in steps of 128), offset removed | 0.03 LSB | 0.01 LSB | 0.31 LSB | transistors (R) |
| Gain of the residues over the span, from a line fitted over the same codes | -0.07 LSB | -0.01 LSB | -0.58 LSB | transistors (R) |
| Offset before trim | 0 LSB | 0 LSB | 0 LSB | transistors (R) |
| Seeds with a code of the pattern beyond 1 LSB, trimmed and untrimmed | 0 and 0 of 100 | 0 and 0 | 0 and 0 | model (R) |
| Seeds with C9's trim code beyond 1 cal LSB of the computed one, at the model's and at half its comparator noise | 0 and 0 of 100 | 0 and 0 | 0 and 0 | model (R) |
| Gain of the residues, rms over 100 seeds, trimmed and untrimmed | 0.13 and 0.13 LSB | 0.16 and 0.18 LSB | 0.52 and 0.50 LSB | model (R) |
| Offset that the trim word moves, worst of 100 seeds | 0.145 LSB | 0.141 LSB | 0.151 LSB | model (R) |
| Sampled against driven weight of a set cal plate, worst bit | 0.59% | 0.97% | 1.13% | schematic (R at tt, CI-2) |
| SNDR after trim, reached by 95 of 100 mismatch seeds | 61.1 dB | 61.1 dB | 60.8 dB | model (R) |
| SNDR before trim, the same seeds | 61.0 dB | 60.9 dB | 60.7 dB | model (R) |
| Input current while tracking, VINP and VINN, input at full scale | 211 and 213 nA | 134 and 134 nA | 511 and 479 nA | schematic (CI-2) |
| Power, analog and reference | 43.4 uW | 33.2 uW | 66.6 uW | transistors (R) |
| Comparator decision, 1 mV | 2.64 ns | 3.36 ns | 2.50 ns | schematic (CI-2) |
| Comparator input noise, estimate from .noise | 0.099 mV | 0.074 mV | 0.139 mV | schematic (CI-2) |
| Comparator offset, sigma of 30 samples | 0.93 mV | | | schematic (CI-1) |
| VCM time constant | 0.20 us | 0.32 us | | schematic (the model's block runs) |
| Start-up, VDD ramp to first good code | 1.220 us | 1.220 us | 1.220 us | transistors (R) |

Your source must deliver the input's tracking current through its own impedance: with 1 kohm a side the leakage of
the input at ff, 125 C and 1.08 V moves a full-scale input by 0.178 LSB (input_leakage, R). On the model of two
fixed-seed mismatch samples of the converter (P), trimmed by the sequencer on each sample's own array, every code of
the pattern is exact, the worst residue error after offset removal is 0.085 LSB, and the trim word leaves the gain
where it was once its own correction of the DAC's steps is taken off.

![SNDR of the model's seeds](sndr_seeds.png)

![X during one conversion](converter_x.png)

![Comparator decision time](comparator_decision.png)

![The drawn capacitor array](huscal_array.png)

`make plots` draws the first three plots with doc/plots.py: the SNDR of every seed from the model bench at each corner
and X of one conversion from the converter at tt, both from the run folders that `signoff run signoff/huscal.toml`
leaves in build/signoff/huscal/spec/, and the comparator's decision time from `make comp-sweep` (schematic).
layout/plot_layout.py draws the array from its GDS.

## Known limits

- At ff, 125 C the comparator's input pair keeps a charge from the top plates at each decision that grows with the
  plate's voltage (design notes, comparator gate current). It is the ff_hot gain of the residues in the table above;
  every code of the pattern is still right, and the model carries it (model_residue_agreement 0.083 LSB at ff_hot, R).
  The error grows faster than linearly toward the ends of the range, so near codes 0 and 1023 it is larger than the
  line fitted over codes 64 to 960 gives.
- The dithered measurement leaves C9's trim code 0.53, 0.51 and 0.52 cal LSB rms from the code computed from the
  capacitances at tt, ss_cold and ff_hot, and less for the capacitors below it (model, 100 seeds, R).
