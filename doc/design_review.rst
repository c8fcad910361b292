Design review of the skimming channel
=====================================

The plan was reviewed once before design work, by reading and hand
arithmetic with no simulation, and a second reading of the plan added the
case S1. Each row gives the failing case that was shown, its severity, the fix
taken into the plan (or the reason for none) and the test or run that covers
it now. "Not built yet" names the part whose work will bring the test; such a
case also stands in signoff/pending.

Severity: *breaks* the main function or a binding row; *degrades* a margin;
*minor*.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The StrongARM resets both outputs low; a NAND SR latch then reads 1 in
       every decide cycle, the SAR keeps every bit and ends on 255, INT pins
       near 0.1 V: about 0.9 V of error at tt, 50 nA.
     - breaks
     - NOR SR latch behind the StrongARM; CMP = 1 when VOS > VOR, held
       through the decide cycle.
     - Bench ``comparator`` (strobes at +5 and -5 mV and far outside the
       window, CMP read after STB falls) at each corner; the logic bench
       ``tests/cases/tb_skim_ctrl.sv`` with CMP stuck at 0 (ends on code 0)
       and at 1 (ends on 255).
   * - R2
     - With the DI gate on VRST, pfet_01v8's 1.05 V threshold puts V_DET at
       2.09-2.28 V: 2.28 V across a 1.8 V device with INT pinned low, and the
       reset PMOS's drain-well junction forward biased with INT driven high.
     - degrades
     - DI gate on VTGT (1.0 V): V_DET 1.69-1.88 V; comparator pair
       pfet_01v8_lvt.
     - Channel bench prints ``vdet_v`` and ``vsd_max_v`` (the DI's largest
       V_SD over the search); bench ``frontend`` prints V_DET and V_SD at
       both ends of INT. The crossing run at slow_cold with 55 nA is not run
       yet (signoff/pending).
   * - R3
     - 179 units of 40 um2 put 17-20 pF on the gate line; tau = 14-25 us,
       and 1% takes 66-115 us from VDD; a start-up that lets go at a fixed
       VG level cannot track VG's spread over corners.
     - breaks
     - VG driven by a low-threshold NMOS follower from D (tau about 3 us
       with C_D 4 pF); dummies' gates on VSS; the start-up senses current
       and does not kick on a brown-out.
     - Bench ``startup`` (row sink_startup) from VG = 0, from VDD and after
       a brown-out, at every corner.
   * - R4
     - alpha = 32 needs DIBL under 7 mV/V at ss, 0 C for 250 pA of change
       across 0.6-1.4 V; the short-channel bin's eta0 would give 0.6-1.2 nA.
     - breaks
     - Top devices L >= 2 um, alpha >= 100.
     - Bench ``sink_flat`` (row skim_flatness) at every corner, printing
       SUMX and the output resistance beside change_pa.
   * - R5
     - S_top = 40 compresses 58 units against 50 by 0.5-1%, the bench's
       1 Gohm takes 1% more; with -3.5% of ratio error at slow_cold, 2.23 pF
       and 55 nA the SAR ends on 255 and INT ends at 1.295 V.
     - breaks
     - alpha >= 100, D <= 0.7 V, 80 um2 units, 2.0% left for other
       systematic error, the model with the self-cascode's I(N).
     - ``sink_flat`` and ``codesweep`` print I(255)/IREF at every corner;
       error_after_trim at slow_cold with 55 nA.
   * - R6
     - The noise budget misses the VRST path to the DI gate (x100 to INT),
       understates the flicker of 4,000 um2 of units and the mirrored
       reference shot noise, and integrates 1/f from no lower bound: 5.2 mV
       at tt, 6.0 mV at fast_hot.
     - breaks
     - DI gate on VTGT; flicker from f_L = 0.01 Hz with an analytic tail;
       >= 8,000 um2 of unit gate a side, set by the noise model.
     - Not built yet: the noise model and its .noise deck (row
       output_noise).
   * - R7
     - b7's 8 units against 7.94 units of lower bits: sigma 1.1-1.2 LSB at
       127 -> 128, near the code a 50 nA pedestal needs.
     - degrades
     - Upper nibble as 15 unary legs, thermometer decoded in the logic.
     - Bench ``codesweep`` at INT = 1.0 V: largest and smallest step, LSB;
       the logic bench checks the thermometer against the code every cycle.
       The mismatch part: not built yet (mismatch_yield).
   * - R8
     - At +8% ratio error and 1.78 pF half a step is 37.9 mV, over its
       35 mV allotment.
     - degrades
     - Half a step budgeted at the largest ratio error (86 mV in all).
     - error_after_trim at fast_hot.
   * - R9
     - Search frames drive INT to 2.0-2.2 V at slow_cold, beyond the model
       range.
     - minor
     - Removed by R2 (INT <= V_DET <= 1.95 V).
     - ``vsd_max_v`` and the frames' V(INT) printed by the channel bench.
   * - R10
     - A 1/40 um unit matches no bin of nfet_01v8; ngspice stops.
     - breaks
     - Units as series chains of pieces with L <= 20 um.
     - Every bench: an ngspice error voids the run.
   * - R11
     - Series stacks of the unit carry 11-22% more than I/N on the card:
       LSB 76 pA, half-LSB 38 pA.
     - degrades
     - Lower nibble and half-LSB divided from one unit leg; each leg's
       current measured for the model.
     - Bench ``codesweep`` prints each lower-nibble leg and the half-LSB at
       every corner.
   * - S1
     - TRIM is a level sampled at frame boundaries: a user who holds it
       until DONE restarts the search at the boundary where DONE rises, and
       a re-trim raised and dropped within a frame runs no search while the
       old DONE is read as new.
     - breaks
     - TRIM synchronised; its rising edge is latched until the next
       boundary and clears DONE at once; edges during a search are ignored;
       a new search needs TRIM low and a new edge.
     - ``tests/cases/tb_skim_ctrl.sv`` (held TRIM: one search; re-trim
       pulse inside a frame: DONE falls, a search runs, the new code
       arrives; a pulse during a search is ignored); the channel bench holds
       TRIM high to its end. The self-checking logic bench around the model
       (row logic_bench) is not built yet.
