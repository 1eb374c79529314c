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
     - Open: the array is not drawn yet. ``converter`` prints ``gain_lsb`` on the schematic.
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
     - Open for the trim at each corner's own capacitances: the trim sequencer and model are not built yet.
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
     - Open: the kit's DRC deck runs once the array is drawn.
   * - R9
     - A unit moved between C9 and C8 passes LVS and the trim hides it.
     - serious for the fault check
     - The planted layout slip moves a C0 or dummy unit onto C1's net, which LVS sees.
     - Open: the array is not drawn yet.
   * - C1
     - On a die at a capacitor corner, 16-unit segments in C9 take 3.2 LSB of its trim range and shift the gain
       by 0.6%.
     - serious
     - Every main capacitor is built from identical units.
     - ``huscal_array``; the trim codes of each corner from that corner's capacitances wait for the sequencer
       and model.
   * - C2
     - A one-step rounding error on C5 doubles at every later capacitor and moves the span by 4 LSB.
     - serious
     - The engine also gives the unrounded difference B - A, so the sequencer can carry each remainder into
       the next target.
     - Open: the trim sequencer is not built yet.
   * - C3
     - Cal arrays could hold the previous code at the sampling instant, so a code depended on the one before.
     - moderate
     - Every cal output is low from edge 15 until the MSB trial at edge 4.
     - ``tb/drive_rule_tb.sv`` with large trim codes and alternating inputs.
