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
     - Bench ``comparator`` (strobes at +25 and -25 mV since review F2,
       and far outside the window, CMP read after STB falls) at each
       corner; the logic bench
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
       both ends of INT. The crossings (doc/crossings.md) ran the front end
       at slow and cold with 1.98 V and the channel at ff, 70 C, 1.62 V,
       55 nA (largest V(DET) 1.743 V).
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
     - Row output_noise (bench ``noise``: .noise of the skim path and of
       the input, the model's integral from 0.01 Hz with the reference's
       2qI and kT/C): 3.47 / 3.13 / 3.87 mV at tt / slow_cold / fast_hot,
       the units' flicker ~16% of the variance, so 80.9 um2 units suffice
       (review F8); the planted C_int fault moves it to 9.56 mV.
   * - R7
     - b7's 8 units against 7.94 units of lower bits: sigma 1.1-1.2 LSB at
       127 -> 128, near the code a 50 nA pedestal needs.
     - degrades
     - Upper nibble as 15 unary legs, thermometer decoded in the logic.
     - Bench ``codesweep`` at INT = 1.0 V: largest and smallest step, LSB;
       the logic bench checks the thermometer against the code every cycle.
       The mismatch part: row mismatch_yield (each mc_trim sample's unary
       and ladder legs, 50 samples at slow_cold).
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
       TRIM high to its end; row logic_bench (benches/logic/tb_logic.sv
       around the channel's behavioural model: TRIM held until DONE,
       re-trims of 1-3 cycles at 17 points of a frame, TRIM during a
       search, RST_N mid-search; 0 failures) and row logic_reset.

Review of the first landing
---------------------------

Read on the netlists and a channel waveform at tt, 50 nA, and on block
benches run at every corner and with mismatch samples. Each finding names
the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - One channel run took 15.3 CPU-minutes at tt (59,773 time points,
       ~20 at each clock edge, where a source's breakpoint restarts the
       step at a tenth); eight of nine channel runs passed their 30-minute
       time-out in CI.
     - breaks
     - KLU in the channel and supply decks (not for .noise); the clock from
       XSPICE's square code model, same 5 ns edges through 1 kohm at the
       pin, whose corners do not cut the step to a tenth. 294 s at tt on
       the extracted core (52,622 points) against 424 s (60,265) on this
       machine, every frame's code unchanged. Device bypass and a looser
       chgtol were cheaper but moved decisions (doc/failures.md).
     - The channel bench logs its CPU, iterations and points (rusage); the
       README's CPU ledger, measured on this change.
   * - F2
     - With mismatch samples the comparator's offset at INT had a sigma of
       ~10.7 mV at tt and slow_cold (8.8-8.95 mV in this project's own 40
       samples), and 26-28 of 40 samples failed the bench's own +-5 mV
       sign checks: the input pair (6/0.6) carried ~85% of the variance.
     - degrades
     - Pair 27/2.2, latch 3.2/0.6 and 1.5/0.6, followers 24/2.4: sigma
       2.67 mV at tt and 2.36 mV at slow_cold (bench ``comparator``, 40
       samples, seed 1, runs for commit 7b53daf), all 40 right at +-25 mV and far out
       at both. The resize had first been taken back: at slow_cold, 45 nA
       the channel's fourth search frame (INT 0.073 V, VOS at 0 V) came
       out CMP = 1 (927 mV). That was the channel deck's trapezoidal
       integration stepping 20 ns across the latch's regeneration; with
       gear the same case decides CMP = 0 and the channel trims 45 nA at
       slow_cold to 15.1 mV (code 65) (doc/failures.md). The bench's sign
       checks are at +-25 mV, over 6 sigma, with each sample's offset
       printed beside them.
     - Bench ``comparator`` with ``--samples 40 --seed 1`` at tt and
       slow_cold (a recorded run, not in CI: 24 CPU-seconds a sample);
       rows error_after_trim at every corner and mismatch_yield (each
       mc_trim sample bisects its own offset).
   * - F3
     - Each strobe pulls VTGT (shared by a row's columns) down ~57 mV and
       DET ~55 mV for well under 1 us at tt, through the replica follower
       into the DI's gate line.
     - minor
     - None taken. The dip comes at the strobe's fall, after the decision,
       while the frame goes into reset: with the resized pair of F2 it was
       114 mV on VTGT and 108 mV on DET for ~4 ns (under 10% of the dip
       after 3.8 ns), ~0.6 fC through the DI's ~1.3 uS, 0.3 uV on INT; the
       first cut's is smaller. Over a whole channel run the largest dip
       of VTGT is 250 mV at tt, 50 nA and 163 mV at slow_cold, 45 nA
       (channel bench, runs for commit 7b53daf, the F2 sizes; 32 mV with the first
       cut), each at a strobe's fall. In a row every column strobes on the same
       edge and brings its own DI gate (~10 pF) to the shared line, so the
       dip per column does not grow with the row.
     - The channel bench prints the largest dip of VTGT over the whole run
       (vtgt_dip_mv) at every corner; bench ``comparator`` prints the kick
       on VTGT with the bench's VTGT alone (kick_vtgt_*, no DI gate: the
       worst case). The 114 mV, 108 mV and 4 ns are from a short run of
       the channel at tt (power-up and the first frame) with the resized
       pair.
   * - F4
     - Start-up settles in 82.3 us against 100 at fast_hot on the
       schematic; the drawn gate line adds wiring.
     - degrades
     - None needed: on the extracted core (1.99 pF of wiring on VG, 0.63 pF
       on D) the start-up settles in 77.5 / 81.5 / 84.5 us at tt /
       slow_cold / fast_hot, and 88.1 us at the worst crossing (ff, 70 C,
       1.98 V, res and cap high).
     - Row sink_startup on the extracted core (bench ``startup``) at every
       corner; doc/crossings.md.
   * - F5
     - At ff, 70 C, 1.62 V the resetref bench printed settle_us = 999: it
       read VRST's idle level just after the pull-up let INT go from
       1.95 V, while INT, above VDD, leaked 13-67 nA into VRST through the
       off switch.
     - minor
     - VRST's level read once where the bench is quiet (before the first
       reset); each reset must still bring INT within 1 mV of it before
       the switch opens, or settle_us is 999.
     - Bench ``resetref``: 15.1 us at ff, 70 C, 1.62 V; 14.3-20.9 us at the
       four crossings (doc/crossings.md).
   * - F6
     - The channel bench printed V_DET only at power-up; at slow_cold with
       55 nA DET reaches ~1.92 V and INT ~1.91 V in the first search
       frames, against the plan's 1.95 V.
     - minor
     - The bench prints the largest V(DET) and V(INT) from 200 us to the
       end (vdet_max_v, vint_max_v).
     - Bench ``channel``: 1.920 V and 1.909 V at slow_cold, 55 nA (both at
       the end of frame 2), under 1.95 V.
   * - F7
     - The sink's comment gave D = 0.32-0.59 V and <= 1.2% taken by the
       bench's 1 Gohm; at ss, 0 C with res and cap low D is 0.62 V
       (1.24%).
     - minor
     - Comment corrected; the plan's D <= 0.7 V holds.
     - Bench ``sink_flat`` prints d_v: 0.621 V at ss_cold_passives_low
       (doc/crossings.md).
   * - F8
     - The array's unit area was to be confirmed by the project's own
       .noise run before drawing: resize if the skim path left less than
       10% under the 5 mV row.
     - degrades
     - Units kept at 80.9 um2. Bench ``skim_noise`` at fast_hot (code 214,
       55 nA, window from 0.01 Hz, the reference's 2qI through its
       simulated transfer, C the whole INT node measured there, 2.00 pF):
       skim path 3.96 mV (devices 3.29, reference 2.21), with the
       bolometer and kT/C 4.03 mV, 19% under the row; at the MIM's 1.78 pF
       alone 4.52 mV. Of the devices' 3.29 mV, the white floor (3.35e-26
       A2/Hz above ~100 Hz: the output and reference legs' shot noise,
       which no unit area changes) gives 2.89 mV and the flicker the rest,
       ~1.6 mV, under a quarter of the variance.
     - Row output_noise (bench ``noise``, every corner, extracted core):
       3.47 / 3.13 / 3.87 mV at tt / slow_cold / fast_hot (runs for
       commit 7b53daf; the units' flicker ~16% of the variance). The one-off bench
       ``skim_noise`` that made the figures beside (schematic, commit
       cd00d2c) is superseded by it and removed.
   * - F9
     - The sink's reference loop (62-67 deg) was measured once by hand,
       outside any bench; C_D moved it from 26 to 62 deg, and wiring can
       move it again.
     - degrades
     - Bench ``sink_loop``: the loop broken at the port between skim_sink's
       VG and mirror_array's VG by double injection, with the bench's
       reference source (1 Gohm || 2 pF).
     - Row sink_loop_stability on the extracted core: 66.5 / 67.3 / 66.1
       deg at tt / slow_cold / fast_hot; 63.2-68.6 deg at the crossings
       on the schematic.
   * - F10
     - The startup bench read two devices inside the sink by their
       schematic names; an extracted netlist renames them, the measures
       fail and sink_startup would have no value.
     - breaks
     - Every figure of the bench from port currents: the start-up's idle
       current replaced by the sink's whole VDD current (sink_idd_na),
       through an ammeter on its supply port.
     - Row sink_startup on the extracted core (bench ``startup``).

Review of the landing of the noise, agreement and logic rows
------------------------------------------------------------

Read on a clean clone of commit 8e0d067 (`.ci/run` with an empty HOME, and
`make trim PED=47.3` as a new user would) on an 8-core machine about 2.2
times slower than the README's. G4 was taken with the 16 kHz frame clock;
G1-G3, G5 and G6 with the drawing of the whole channel.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G4
     - ``make trim PED=47.3`` printed its command line and then nothing for
       14 minutes before its table; CI took 49 minutes and 338 CPU-minutes
       there, and about 170 minutes on two such cores (CI has 120), since
       80% of a channel run's time points lay within 1 us of one of the
       64 kHz clock's 2,714 edges.
     - breaks
     - The frame clock at 16 kHz: 35 cycles (reset 1, 62.5 us as before;
       integrate 32, 2.000 ms; strobe 1; decide 1), so a run follows 4
       times fewer edges. The channel deck pauses at each strobe and 1.5
       cycles later and prints the frame; scripts/trim.py follows the run
       log and prints each frame with the time since the start, then the
       table.
     - ``make trim PED=47.3`` on a clean clone of 865d03c: frame 1 after
       32 s, frame 10 after 2 min 18 s, code 99, 16.3 mV (the README's
       section Use). The channel at tt, 50 nA (``signoff sim
       signoff/channel.toml channel --corner tt --at ped_na=50``) at
       6be9513 beside the same command on 8e0d067: 228 against 614
       CPU-seconds, 22,436
       against 53,687 time points, the same codes, V(INT) within 0.6 mV at
       every strobe. CI on clean clones of 865d03c: the README's section
       Sign-off. Tests: tests/test_trim_report.py (progress lines, garbled
       ones said, a stale log cleared).
   * - G1
     - Figures in benches, configurations and docs named the session that
       made them,
       a comment headed a block with an issue number, and the logic's header
       sent the reader to the plan.
     - style
     - Each figure names its commit and command; comments speak of the
       project alone (the noise bench's and the sink's lines on "the plan"
       rewritten).
     - A git grep of the tracked files for a session or an issue number
       named in place of a run finds none at commit cd2ba85.
   * - G2
     - Netlists opened with up to 45 lines of narrative, the layout script
       and the model's files with numbered steps and port lists, and the
       bias block gave no reason beside any of its 16 devices.
     - style
     - Every netlist opens with one line and carries a reason beside each
       device; layout/draw.py only draws the cells, each block's layout in
       its own file; the model's files open with one line; the narrative is
       in doc/design.md, a section a block and one for the model.
     - Read at commit fd49158: netlist/*.spice, layout/*.py, model/*.py.
   * - G3
     - The trim's smallest steps (7 to 8, 23 to 24, ...) were 48.3 pA at tt
       and 44.1 at fast_hot against 62.5: a systematic ratio error of the
       M-2M divider (each 2-unit shunt 1.5-2% short of the deeper ladder).
     - degrades
     - b3's shunt on a root of its own and a one-unit termination, within
       the same slots (doc/design.md, mirror_array; doc/failures.md). The
       half-LSB leg fell to 25 pA (0.4 LSB).
     - Bench codesweep of signoff/skim_core.toml (the README's CI run): the
       steps lie within 56-69 pA at tt and fast_hot; at slow_cold 55.75 to
       70.15 pA, listed in signoff/pending as review_g3_trim_steps.
   * - G5
     - Each strobe's fall dipped VTGT by 150-330 mV in the channel (383 mV
       on the comparator bench at tt), and a row's columns share VTGT.
     - degrades a row
     - Measured: the charge that a strobe draws from VTGT at each edge
       (q_vtgt_*_fc, comparator bench) and the DI gate's capacitance on
       VTGT (cg_vtgt_pf, frontend bench), both in the datasheet for sizing
       a row's VTGT driver. A soft fall (a weak strobe-inverter PMOS and
       slower drain switches) cut the kick to 21.5 mV on the comparator
       bench but made the whole channel mis-decide; it was taken back
       (doc/failures.md, doc/design.md), so the kick stays.
     - Comparator and frontend benches of signoff/front_end.toml at every
       corner (the README's CI run); the soft fall's channel run:
       ``signoff run signoff/channel.toml`` on the work committed as
       fd49158 (142 mV at tt, 50 nA).
   * - G6
     - Start-up 84.5 us at fast_hot and 88.1 us at the worst crossing
       (limit 100); the sink loop's phase margin 66.1 deg (limit 60).
     - thin margin
     - The gate-line follower's tail from 305 to 203 kohm (2.2 uA): a
       precharged gate line empties faster and the follower's pole moves up.
     - Benches startup and sink_loop of signoff/channel.toml at every corner
       (the README's CI run) and at the four crossings
       (``signoff sim signoff/crossings/crossings.toml startup|sink_loop
       --corner X`` at commit fd49158): start-up 70.5-78.4 us and phase
       margin 67.4-70.2 deg at three crossings; 83.2 us at ff,
       70 C, 1.98 V with passives high and 65.0 deg at ss, 0 C, 1.62 V with
       passives low, listed in signoff/pending as review_g6_margins.
