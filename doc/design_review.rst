Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding
below came with a failing case worked by hand, and the plan was fixed before circuits were drawn. A second
reading of the plan added the cases C1 to C3. The last column names the test or run that covers each finding,
or says that it is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Averaging the two role results kept the comparator offset and cancelled the mismatch, so a 1 LSB offset
       gave every capacitor a 1 LSB code.
     - serious
     - The code is half the difference of the roles, rounded: (B - A) / 2.
     - ``tb/measure_tb.sv`` (offset alone, error alone, both); the ``msb_offset`` bench, which shifts the
       threshold of one comparator input device by 2 mV and holds the move of the C9 code to 1 cal LSB.
   * - R2
     - The cal step came out at 0.125 LSB, so the range was only 1.875 LSB and a role clipped on about 6% of dies.
     - serious
     - CA equals the whole capacitance of K, so one unit on K weighs half a unit on X.
     - ``cal_step`` bench: one cal unit against one main LSB, held to 0.25 +-0.05 LSB.
   * - R3
     - N-side cal arrays had one polarity in conversion and the other in trim, so an N-side C5 code made every
       later lower sum heavy.
     - serious
     - One rule in both modes: each cal array follows the P-side bit of its capacitor, the sign picks the side,
       and huscal_cal_sw never inverts.
     - ``tb/drive_rule_tb.sv``; ``tb/measure_tb.sv`` with the N side of C5 one unit heavy.
   * - R4
     - The upward trim makes C5 to C9 multiples of the bottom group, so a share error of the bottom group becomes
       a gain error of 1024 times its size.
     - serious on the drawn array
     - Bottom group drawn with the same wiring per unit, its extracted share held to 0.05%, gain printed by the
       converter bench.
     - ``signoff/array.toml``: ``share_error_pct`` on the extracted array, held to 0.05% relative at every corner.
       ``converter`` prints ``gain_lsb`` beside the residue error on the extracted array.
   * - R5
     - Plain reset switches at mid-rail are in weak inversion at ss_cold and make the tracking time constant
       about 200 ns.
     - serious
     - Bootstrapped NMOS reset switches, reset switches counted in the tracking budget, VCM at 0.6 VDD,
       comparator benches at VCM less 50 mV.
     - ``reset_switch`` (on-resistance at each corner), ``track_step`` (full-scale step settled at the sampling
       instant), ``comparator`` at VCM less 50 mV.
   * - R6
     - Segments of many units drift from their units at the capacitor corners because the kit scales only the
       area term.
     - serious
     - Every main capacitor is built from unit capacitors (see C1), so no segment exists to drift.
     - ``converter`` trims every run with codes computed from that run's own capacitances, so each corner
       converts with its own codes. The codes from the sequencer wait for the sequencer and model.
   * - R7
     - A plate left at VSS by the last code lets the bootstrapped gate reach 2.2 V at ff_hot.
     - moderate
     - Every bottom plate is precharged to VREF in cycle 15 before the sampling switches close.
     - ``track_step`` (previous code 0, input at full scale) and ``converter`` (the whole run) print
       ``gate_stress_v`` at each corner, held to 1.65 V.
   * - R8
     - A 1.14 um square unit breaks MIM.f.
     - serious
     - Unit of 1.145 um square.
     - ``signoff/array.toml``: the kit's KLayout deck on the drawn array, zero errors.
   * - R9
     - A unit moved between C9 and C8 passes LVS and the trim hides it.
     - serious for the fault check
     - The planted layout slip moves a C0 or dummy unit onto C1's net, which LVS sees.
     - ``layout_unit_moved`` in ``signoff/array.toml``: a C0 unit moved onto C1's net, which LVS fails.
   * - C1
     - On a die at a capacitor corner, 16-unit segments in C9 take 3.2 LSB of its trim range and shift the gain
       by 0.6%.
     - serious
     - Every main capacitor is built from identical units.
     - ``huscal_array``; ``converter`` at each corner with that corner's own codes.
   * - C2
     - A one-step rounding error on C5 doubles at every later capacitor and moves the span by 4 LSB.
     - serious
     - The engine also gives the unrounded difference B - A, so the sequencer can carry each remainder into
       the next target.
     - ``tests/test_trim.py`` (the carry on a known case); the converter's codes come from this walk. The trim
       sequencer that carries measured remainders is not built yet.
   * - C3
     - Cal arrays could hold the previous code at the sampling instant, so a code depended on the one before.
     - moderate
     - Every cal output is low from edge 15 until the MSB trial at edge 4.
     - ``tb/drive_rule_tb.sv`` with large trim codes and alternating inputs.

Review of the first cut
=======================

The first cut was run as it landed, with X, VCM and the comparator saved, and at the crossings sf, fs and ff at
125 C and 1.08 V. A reading of the revised plan then added G2, G3 and G5. Each finding below has the run or test that
now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - ``.ic`` on VCM did not hold, because the kit's MIM puts a series resistor before its core. VCM started at
       0 V and the pattern converted while it rose (0.48 V at the first sampling instant, 0.70 V at the eighth).
     - moderate
     - The converter and trim benches start from power-up (supplies ramping from 0 V, uic) and convert three
       warm-up frames before the pattern. The VCM divider's resistance is a quarter of the first cut's, so VCM
       settles within three frames.
     - ``converter`` prints VCM at every sampling instant; row ``vcm_settled`` holds its drift over the pattern to
       5 mV; row ``startup`` reports the time from power-up to the first settled code.
   * - G2
     - The trim's two roles decided at different common modes: role A's preset moves every plate with RST on and
       kicks VCM, role B's moves none. On transistors VCM stood 44 mV apart at the two reset releases.
     - serious
     - RST stays low in reset, so the reset switches' bootstrap is charged before the first role, and the engine
       holds role A's preset for 32 cycles while VCM recovers.
     - ``msb_trim`` prints VCM at each role's reset release (2 mV apart at tt); ``tb/measure_tb.sv`` checks the
       length of a measurement.
   * - F2
     - Each role's search truncated toward zero, so (B - A) / 2 lost up to one cal LSB. The first mismatch sample
       of msb_trim computed +1.72 cal LSB and got raw A -1, raw B +1 and the code 1.
     - serious for the trim
     - Both roles give floor(residue), from -16 to 15. The negative side reports -(k + 1) for its N-side count k,
       so B - A keeps a half step on meas_diff for the carry, and meas_code saturates at 15.
     - ``tb/measure_tb.sv``: every measurement checks both raw results against the floors of the residues read from
       the model; ``c9_fractional_errors`` (C9 +-1.3, +-0.6 and +0.25 units, offsets 0, +0.7 and -0.9 mV) holds
       meas_diff / 2 within 0.5 cal LSB and the code within 1 cal LSB of half the residue difference;
       ``c9_computed_plus_1_72`` and ``c9_whole_unit_exact`` pass. ``msb_trim`` on transistors.
   * - F3
     - At ff, 125 C and 1.08 V the input drew a DC current while tracking (idle plate drivers, the bootstrap's
       recharge switch), and the residue error grew with the input's distance from mid-scale.
     - serious at that crossing
     - The bootstrap's recharge PMOS (XMCH) is long and narrow, 0.3/1 um in place of 1/0.13 um: its gate sits at
       CT while the switch is on, and CT ends some 80 mV below VDD with the input near VSS. The gate driver's
       pull-up (XMPU) is 0.3/0.5 um in place of 0.5/0.13 um, since P follows the input while on.
     - Row ``input_leakage`` on bench ``input_leakage`` at ff_hot and 1.08 V, held to the plan's 0.25 LSB: 0.080 LSB
       (0.109 LSB with the first cut's devices), schematic cells with the extracted array. ``make crossings``: the
       converter at ff, 125 C and 1.08 V gave residue errors of +0.156 LSB at the lowest level and -0.155 LSB at the
       highest (0.159 LSB worst after offset removal, against -0.26 and +0.16 LSB in the review).
   * - F4
     - Inputs at code centres hide any error under 0.5 LSB, so a code error of 0 showed no margin.
     - moderate
     - The converter reads X after the last bit of every conversion and refers it to the input through the
       attenuation of that conversion's MSB trial.
     - ``converter.residue_error_lsb`` at every corner (row ``residue_error``, reported) and on the mismatch samples
       (row ``residue_error_mismatch``); ``tests/test_trim.py``.
   * - G5
     - A residue error taken against a fixed half step reads a comparator offset that moves a code as a DAC error.
     - moderate
     - The residue is taken against what the produced code calls for, the input less that code's DAC level.
     - ``tests/test_trim.py``: the same DAC error read with the code moved one step either way. ``make
       converter-offset``: with 2 mV forced on the comparator every code moved one step and the residue error read
       0.038 LSB against 0.035 LSB without.
   * - F5
     - The comparator kicks both top plates at each clock, and the first cut nulled the resulting code error by
       balancing the plate drivers at tt.
     - checked, holds
     - The crossings keep sf and fs.
     - ``make crossings`` (recorded in the design notes): code error 0 at sf and fs, residue error 0.017 and
       0.070 LSB.
   * - F6
     - The benches and the logic scripts stopped after a number of seconds.
     - minor
     - Limits by count. Each Icarus bench stops itself after 5000 clock cycles and then fails, the cosimulation
       map is bounded by its tran stop time, and the wall-clock limit is signoff's.
     - Reading of ``benches/`` and ``tb/``: no wall-clock limit is left.
   * - G3
     - The offset budget mixed comparator-side and input-referred units.
     - moderate
     - The comparator's own offset sigma is held to 1.42 mV, which is 0.9 LSB at the input through an attenuation
       of about 0.8.
     - Row ``comp_offset_sigma`` on bench ``comp_offset``, which finds each sample's offset by bisection inside one
       run: sigma 0.929 mV over 30 fixed-seed samples at tt, within 1.42 mV.
   * - F7
     - Found in the converter's runs at the corners. At ff_hot the residues show a gain of -0.54 LSB of span that
       grows toward full scale (0.29 LSB worst after offset removal): the comparator's large input pair draws gate
       tunnelling current from the higher top plate while CLKC is high (130 nA a device at 1.24 V, ff, 125 C, in the
       kit's model), and keeps part of the channel charge that it takes from X at each decision.
     - moderate, no row missed
     - Open: a shorter active phase of the preamplifier removed nearly all of it in a probe (-2.14 to -0.028 LSB over
       ten cycles at 0.855 V apart). The model carries it: a block run measures the charge that each comparator
       input keeps over one clock cycle at five levels of X, and the model takes it off X at each decision.
     - Reported rows ``residue_error`` and ``residue_gain`` at every corner; row ``model_residue_agreement`` at
       ff_hot (model and transistors 0.063 LSB apart, in the design notes); the probes in the design notes.
   * - G1
     - Whole-code agreement between the model and the transistors cannot see a model error under about 1.5 LSB,
       since the pattern's inputs sit at code centres.
     - serious
     - The converter bench runs the model on the same pattern with the same trim codes and compares its residue
       after the last bit with the transistors' residue error at every level, each set about its own mean.
     - Row ``model_residue_agreement`` (at most 0.25 LSB) on ``converter.model_residue_gap_lsb`` at every corner,
       beside ``model_agreement``.
   * - G4
     - A planted capacitor short in the schematic cannot move the model once the array is drawn, since the
       converter and the model's block runs simulate the extracted array and signoff builds no GDS.
     - moderate
     - The slip is planted in the layout script: the 16 C9 units of the first column are wired to the C8 bus on
       both sides, and the fault entry redraws the array with ``make layout`` before its row runs.
     - Fault ``c9_column_on_c8`` (``tests/faults/c9_column_on_c8.patch``), which must fail ``sndr_trimmed`` on the
       model bench.


Review of the gain-true trim
============================

The trim was found to make the eight-level pattern worse on some dies: C5 to C9 become multiples of the bottom
group, while the input was sampled on the main plates alone, so the bottom group's share error stayed as gain. The
set cal plates now sample the input with the main plates. A reading of that change gave the cases H1 to H6. Rows that
come with power-down and the background mode are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - A background mode that takes conversion frames for its measurements leaves one held code in every 64, which
       limits the SNDR to 22 dB at 100 kHz.
     - serious
     - A measurement frame only when the host grants it, and the background SNDR judged on uninterrupted
       conversion.
     - Not built yet: the background mode is listed in signoff/pending.
   * - H2
     - Power-down that leaves the logic clocked draws about 18 uW that no ngspice deck sees, since the cosimulated
       logic draws nothing.
     - moderate
     - Gate the logic's clock with the kit's clock-gating cell, and take the logic's share from the flow's power
       report.
     - Not built yet: power-down is listed in signoff/pending.
   * - H3
     - A frame that restarts at cycle 0 after reset or trim mode raises SMP on a plate left at VSS, which lifts the
       bootstrapped gate to 2.24 V at ff_hot.
     - moderate
     - The first edge after reset release starts a whole cycle 15 with RST on, and leaving a measurement enters
       cycle 15; TRIM_IN and SEL are taken only at the end of a cycle 15.
     - ``tb/logic_bench.sv`` cases ``frame_start_after_reset`` (RST_N at each of the 16 steps of a frame),
       ``frame_start_after_trim_mode`` and ``every_frame_from_cycle_15``; bench ``mode_entry`` on transistors at
       ff_hot (row ``mode_entry_gate_stress``, 1.65 V). Power-down's entry comes with power-down.
   * - H4
     - The off sampling switches of the clear cal plates leak from VINP alone, about 100 nA near full scale at ff,
       125 C, which changes with the trim word.
     - moderate
     - Each switch is a stack of three devices with the outer pair on SEL, so a clear plate keeps two devices off,
       and a dummy of the same stacks loads VINN.
     - Row ``input_leakage`` at ff_hot and 1.08 V with the new devices; reported rows ``vinp_tracking_current``
       and ``vinn_tracking_current`` at every corner.
   * - H5
     - A high-resistance VCM divider sits below its level, since the reset gates take charge from VCM every frame.
     - minor
     - Size the divider from the measured load.
     - Not built yet: the low-power VCM is listed in signoff/pending.
   * - H6
     - If both sides' set plates sample VINP for a negative code, the input weight of the correction is zero while
       the DAC weight is not.
     - minor
     - SELP is the magnitude bit with a positive sign, SELN the magnitude bit with a negative sign.
     - ``tb/logic_bench.sv`` case ``sel_follows_sign``; bench ``cal_sample`` (every bit of both sides, row
       ``cal_sample``); row ``trim_gain_change`` on transistors (sample 1 has negative codes, sample 2 positive)
       and ``make converter-mixed`` (a word of both signs on the nominal die, outside CI, 0.0057 LSB of span).

Review of the landed design
===========================

The design as it landed was read again, with runs, and the source of every figure was traced. The cases below are
those of the trim, the circuits and the benches; the precharge edge comes with the comparator's change.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Each role's search resolves whole cal steps and the comparator's noise is too small to dither them, so each
       averaged difference is off by about 0.085 cal LSB rms, and the carry sums these into C9's code: 2 cal LSB
       from the computed code on 8 of 100 model seeds at tt.
     - serious
     - Three dither plates on the P side (an eighth, a quarter and a half of a cal step) step with each role's swap
       by a level that cycles through the eight eighths across the pairs, the same in both roles; 64, 64, 32, 16 and
       16 pairs for C5 to C9.
     - Model rows ``trim_c9_code`` and ``trim_c9_code_half_noise`` at every corner (at most 1 of 100 seeds beyond
       1 cal LSB), with the rms and mean of found minus computed for each capacitor; bench ``dither_step`` (rows
       ``dither_weights``, ``dither_preset``, ``dither_order``, ``dither_stress``); array rows ``array_dither_0`` to
       ``array_dither_2``; ``tb/trim_tb.sv`` and ``tb/measure_tb.sv`` cases on the dither's timing and levels.
   * - A1
     - When SMP falls, the bootstrap's gate pull-down XMOC sees 1.770 V from drain to source at ss_cold, while XMON
       still feeds CT into the gate, every frame.
     - moderate
     - XMIN and XMPF take their gate from a node that is pulled down first, and the gate's pull-down waits on the
       delayed SMP.
     - Bench ``switch_stress`` over every pair of gate, drain and source of every device of huscal_boot and the
       reset gate generator (row ``switch_terminal_stress``) and with the bulk included (row
       ``switch_bulk_stress``, listed as unmet); the converter and mode_entry stress rows over the same pairs.
   * - A2
     - VREF ahead of VDD drives milliamperes into VDD through the plate drivers' source-to-well junctions.
     - moderate
     - The datasheet's power-up order: VDD first, VREF at most VDD + 0.3 V.
     - Bench ``power_up``: VDD ramped with VREF inside the rule, row ``power_up_reference``.
   * - B1
     - track_step and input_leakage took X's weight against the plates as a constant.
     - minor
     - Both read it from a step of C8 or C9 on the extracted array at the corner.
     - The benches' own figures.
   * - B2
     - The plate-drive block run held the N side's top plate and K at a fixed 0.7 V.
     - minor
     - Ideal buffers hold them at the corner's VCM.
     - The model's and converter's block runs.
   * - B3
     - The forced-offset variant took the comparator from cells/ and would bypass the drawn comparator.
     - minor
     - A source in series with the comparator's positive input inside a copy of huscal_core; the comparator is the
       one that signoff supplies.
     - Benches ``msb_offset`` and ``converter_offset``.
   * - B4
     - Each cell file opened with lines of results under its title.
     - minor
     - The title stands alone; the figures stand in the datasheet and README.
     - Reading of cells/.
   * - B5
     - ``make converter`` on a clean clone printed nothing for 24 minutes and ended in a make error, since a listed
       miss made signoff sim exit non-zero.
     - moderate for a new user
     - The target runs the pattern at tt alone, follows the bench's log and ends with the rows and the run folder;
       the README says what the exit status means, and ``make converter-mismatch`` runs the samples.
     - ``make converter`` on this tree.
   * - D1
     - The datasheet's ff_hot residue rows named no codes; a Known limits item described the undithered trim.
     - minor
     - Rows name codes 64 to 960; Known limits gives the growth at the range's ends and the dithered precision.
     - Reading of the datasheet.
