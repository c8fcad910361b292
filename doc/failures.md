# Design failures

One short entry each: what failed, its cause, the fix.

## reset_ref and bias

Figures are from the schematic: `signoff sim` of the benches stability and
resetref at the named corner, or device sweeps by hand in ngspice where the
entry says so (runs for commit ceed23b).

- **OTA load on pfet_01v8 left the input pair no headroom (caught in the
  device sweep, before the first bench).** Cause: pfet_01v8 (W=2 L=3) needs
  V_SG = 1.03 V at 50 nA at ss, 0 C, so at VDD = 1.62 V the first stage's
  output sat at ~0.59 V against a tail node at ~0.45 V: ~0.1 V of V_DS for
  the NMOS input pair. Fix: the mirror load and the output device are
  pfet_01v8_lvt (V_SG 0.26-0.57 V over corners); the pair now has
  0.68-1.25 V of V_DS.
- **Bias ratio 20 instead of 25.** Cause: the diode built as 5 units in
  series against 5 in parallel carried ~20% more than 1/5 of the unit's
  current in weak inversion (the card's series-stack excess, design review
  R11): IBOTA and IBSF came out at 0.22 uA for 10.8 nA. Fix: 6 units in
  series: 0.256-0.265 uA over corners (ratio 23.9-24.2).
- **Phase margin 60.2-62.4 deg, on the row's edge.** Cause: the first cut's
  3 pF Miller capacitor was sized for gm5/I of a device in weak inversion
  (~25/V); the LVT output device at 0.6 uA runs at ~16.5/V (gm5 = 9.9 uS),
  so the output pole with 12 pF on VRST sat at ~130 kHz, not ~180 kHz, with
  the loop's unity gain at 40-45 kHz and the right-half-plane zero at
  ~525 kHz. Fix: 4 pF of Miller capacitance and a 250 kohm res_high_po in
  series with it (~2.5/gm5, a left-half-plane zero near 270 kHz): 77-79 deg
  at every corner, unity gain 31-35 kHz.
- **Bench: INT drifted 0.24 mV/us after the reset at fast_hot.** Cause: the
  resetref bench's pull-up and pull-down devices that set INT before each
  reset were minimum length (L = 0.15 um) and leaked ~0.5 nA off at ff,
  70 C. Fix: L = 1 um for both; INT now holds within 0.01 mV over the
  following 6 us.
- **Bench: the switch-off AC run was skipped.** Cause: `alter vrstb dc =
  $&vdd_v` does not expand the vector in ngspice's alter ("no such
  variable"), so the gate stayed at 0 and the two AC cases were one. Fix:
  copy the value into a variable first (`set vdd_s = "$&vdd_v"`, then
  `alter vrstb dc = $vdd_s`).

## Front end (di_input, integrator, strongarm; benches comparator, frontend)

Figures are from the schematic: `signoff sim` of the benches comparator and
frontend at the named corner, or sizing runs of one device by hand in ngspice
(the input device's V_SG, the reltol study), runs for commit 167365b.

- **DI input V_SG over the limit at ss, 0 C.** A pfet_01v8 of W/L 2.5-10
  needed V_SG = 0.94-1.02 V at 50 nA (ss, 0 C), over the 0.95 V that keeps
  V_DET <= 1.95 V. Cause: the card's ~1 V threshold leaves the device in
  moderate inversion at that ratio. Fix: W/L = 40 (4 x 50/5 um): V_SG 0.87 V
  at ss 0 C, 0.69 V at ff 70 C (V_DET 1.69-1.87 V).
- **Comparator decisions set by the time step, not the input.** At ngspice's
  reltol of 1e-3 the StrongARM, which resolves mV on 1.8 V swings within
  ~2 ns, read -5 mV as 1 (20 ns step) or +5 mV as 0 (2 ns step), and the
  bisected offset wandered from 0 to 30 mV with the step and the latch's
  prior state. Cause: local truncation error larger than the input. Fix:
  .option reltol=1e-5 in the comparator bench; the offset then agrees within
  10 uV at reltol 1e-6, at steps of 2 and 20 ns and for either prior state.
- **Bolometer current off by 0.6-0.8 nA in the front-end bench.** VBOL was set
  from one reading of V_DET made at a guessed VBOL; V_DET then moved by
  n U_T ln(I'/I), so at fast_hot the bolometer carried 50.8 nA against the
  51 nA stand-in sink and INT never reached 1.0 V (the follower-offset measure
  failed). Fix: three passes of the reading (0.1 mV apart at the end).
- **Comparator idle current 69 nA at fast_hot.** The front end drew 0.60 uA
  against 0.50 uA for the followers. Cause: the latch buffers' and NOR gates'
  pfet_01v8 at L = 0.15 um each leaked ~20 nA while off at ff, 70 C. Fix: the
  logic's PMOS at L = 0.3 um (under 1 pA each): 0.505 uA in all.

## skim_sink and mirror_array (benches sink_flat, startup, codesweep)

Figures are from the schematic, by `signoff sim` of the named bench at the
named corner (the loop's phase margins from an AC run of the loop broken at
the follower's gate, outside signoff).

- **Start-up injecting at fast_hot: 108.9 nA skimmed for 50.** Cause: the
  pull-up (two pfet_01v8 pieces W = 0.55 L = 20, gate on D) carried 240 nA
  with D at 0.37 V and VDD at 1.98 V, more than the replica (W/L 2.5, twice
  the reference leg) could sink at the leg's level, so SU stayed high and
  the injector added ~60 nA to IREF. Fix: a four-piece pull-up (133 nA at
  fast_hot, 34 nA at tt) against a replica of W/L 8.75 (7 x the leg): SU at
  14 mV, injector off (< 1 fA) at every corner.
- **Reference loop ringing (phase margin 39 deg with the bench's 2 pF, 26 deg
  without) at C_D = 4.2 pF.** Cause: a unit is three 19 um pieces in series at
  1 nA; its current lags its gate by ~20 deg at 10 kHz and ~45 deg at 25 kHz
  (the chain's inner nodes), so the plan's 3 us loop (crossing ~40 kHz) has
  no phase left. Fix: C_D = 12.9 pF (80 x 80 um MIM): crossing 8.7-10.3 kHz,
  62-67 deg at every corner with or without the bench's 2 pF. A resistor in
  series with C_D (a zero at 9-18 kHz) raised the small-signal margin to
  75-95 deg but let D swing in the start-up (settling 111-214 us): dropped.
- **Gate line precharged to VDD took ~50 us to come down.** Cause: above its
  level the units' gates are in strong inversion (~100 pF), discharged only
  by the follower's 460 kohm tail. Fix: clamp XCL (nfet_01v8 W 0.42 L 4,
  gate and drain on VG, source on D) empties it into D, where the leg sinks
  it; its leak at the operating point is 0.3 pA at fast_hot.
- **Start-up settling 98.5 us at fast_hot (row 100), 78 at tt.** Cause: from
  VG = 0 a unit conducts only ~20 us after its gate reaches its level (the
  chain's inner nodes); the loop overshoots when the legs wake (10 x IREF),
  D falls ~25 mV below its level and recovers with the loop's 16 us time
  constant. Tried: a weaker injector (L 8-40: 82-111 us), C_D 9.8 pF (up to
  112 us), the series zero above. Fix: the follower's tail at 1.5 uA (305
  kohm) instead of the budget's 1.0 uA, so VG slews down faster when the legs
  overshoot: 75.4 / 80.1 / 82.3 us at tt / slow_cold / fast_hot (2.0 uA gives
  60-76 us).
- **Lower nibble's full scale equal to a whole unit: no step at every 16th
  code (1.2 pA at tt, -8.6 pA at fast_hot, not monotonic).** Cause: the card's
  series-stack excess (review R11): the M-2M ladder with its root on VSS
  carried 5.7-8.7% more than one unit. Fix: the ladder's root NL0 is five unit
  pieces in parallel to VSS (15 units of conductance in series with it): the
  ladder carries one unit within 2.5%, steps 42-68 pA (mean 61.4-61.8 pA).
- **Kit: pfet_01v8 W = 0.42 L = 20 stops ngspice at ss** ("Pclm = -0.001 is not
  positive", bin pshort_model.41). Fix: W = 0.55 for the long pull-up pieces.
- **Bench: a false 1.3 nA on INT for 200 us after the precharged start.**
  Cause: trapezoidal integration of the 300 um output top's charge after the
  mA start-up transient; and `option method=gear` inside .control is undone
  by `reset`. Fix: `.option method=gear` in the startup deck; the top's drain
  current and the source's current then agree within 0.1 pA.

## Channel level, logic and benches

Found while bringing the channel up (bench `channel` at tt, runs for commit 5b61a51).

- **The bench's first run for V_DET could not be followed by the real one.**
  The plan reads V_DET in a short first run and sets the bolometer's rail with
  alterparam and reset. Cause: after `reset` the logic in d_cosim kept its
  Verilog time and state; in a second transient RSTB never rose (a test deck
  of the logic alone). Fix: the bench samples V(DET) while RST_N is low (the
  integrator in reset, the logic idle), sets the rail to V_DET + 0.5 V until
  140 us and holds it from then on, so the run itself has a plain resistor on
  a fixed rail.
- **'Timestep too small' at 20 us, on a bridge's output.** Cause: the seeded
  Johnson-noise source of R_bol stepped every 10 us from t = 0, so one of its
  steps fell on the clock's first edge. Fix: its steps start 1.234 us late,
  off the clock's 0.0625 us grid for good.
- **Every frame figure void on the first full run.** Cause: the post-processing
  divided the strobe by v(vdd), which is 0 at t = 0 of the supply ramp. Fix:
  logic levels against 0.8 V, below half of the lowest supply.
- **The channel ran at twice the cost it needed.** Cause: with XSPICE code
  models in the circuit ngspice sets trtol to 1 for all of it. Fix:
  `xtrtol=7` in the configuration's options (the supply bench at tt went
  from 3 min 41 s to 1 min 29 s, its figure moving by 0.02%).
- **A tighter tolerance for the channel stopped the logic.** To check the
  integration and the comparator's decisions at ngspice's default reltol
  (1e-3), the channel bench was run once at tt, 50 nA with reltol=1e-4: every
  frame's code and the result agreed (error 1.647 mV against 1.646 mV; V(INT)
  at the strobes within 1.6 mV), but the run ended with "time reversal in
  Icarus Shim VPI": d_cosim cannot take back a time step once Icarus has
  advanced, and the tighter tolerance rejected steps after the logic's
  events. Only the run frame's CMP differed (1 against 0, at V(INT) 1.6 mV
  above the target, inside the comparator's offset), and the SAR does not
  use it. Kept: the channel at the default reltol; the comparator's own
  bench at 1e-5.

## The drawn core (layout/draw.py; configuration skim_core)

Found while drawing skim_sink and mirror_array, each by `signoff run
signoff/skim_core.toml` or `signoff extract` on the cell (runs for commit 4b093ac).

- **Magic's LU.2: n-diffusion more than 15 um from a contacted p-tap.** The
  first unit drawn had its inner chain nodes too far from any tap. Fix: a
  p+ tap strip between every pair of unit columns, contacted every 8 um.
- **licon.1 at the tap ring's corners.** Cause: the contact arrays of two
  sides overlapped there. Fix: the ring's contacts stop short of the corners.
- **via.5a and via2.4a: 0.085 um of via enclosure in one direction.** Fix:
  larger met1 and met2 landing pads.
- **m3.2: met3 pads wider than their tracks' pitch allowed.** Fix: pads of
  0.4 x 0.6 um.
- **LVS: the dump top XTD drawn 120 um wide against 80.** Cause: 30 um
  fingers where the schematic has four of 20 um. Fix: 20 um fingers.
- **LVS: "reaches its net only through the substrate".** Cause: the
  start-up replica's source and the follower tail's VSS end sat on a tap
  island of their own. Fix: joined to the VSS port in met1 and met2.
- **met1.6: minimum area.** The narrow source and drain pads of the PMOS
  pull-up chain were under it. Fix: pads at least 0.37 um long.
- **res_high_po extracted 306.45 um long against 305.** Cause: Magic takes
  the resistor's length from the 66/13 marker, the body plus 2 x 0.08 um.
  Fix: the body drawn 0.16 um shorter.
- **licon.15: the native follower's gate contacts had 0.09 um of npc
  around them in x, against 0.1 um (the cells of commit bd9ee9e).** Found
  by the kit's KLayout deck sky130A.lydrc with its front-end group on; the
  deck that `signoff` runs has no licon.15 (its npc rule, licon.6, holds in
  the core area only), and Magic passed it. Cause: the native nfet
  primitive placed npc from the gate's edges, 0.095 um in, so it ended
  inside the row of two contacts. Fix: npc drawn 0.1 um round the
  contacts; the extracted skim_sink keeps the same devices and
  capacitances (`signoff extract signoff/skim_core.toml skim_sink` on the
  cells of bd9ee9e and of the fix).

## The channel run's CPU time (review F1)

Bench `channel` at tt, 50 nA, by `signoff sim` under `/usr/bin/time`, with
`rusage` in the deck for time points and Newton iterations (runs for commit fe62bf0).
CPU time moved by +-30% with the machine's load, so each pair compared was
run at the same time; points and iterations do not depend on load.

- **15.3 CPU-minutes a channel run at the review; 7.1 (425 s) on a quieter
  machine here.** Cause: ~20 time points at each of the 2,714 clock edges
  (80% of the run's ~60,000): at a source's breakpoint ngspice restarts its
  step at a tenth of the last one and doubles it back up, and each point
  costs ~1.5 ms a Newton iteration over ~700 BSIM4 devices. Fix: KLU in the
  channel and supply decks (not in [spice] options: KLU breaks .noise):
  same time points, V(INT) at every strobe within 0.01 mV, 22-31% less CPU;
  the clock from XSPICE's square code model with the same 5 ns edges
  through 1 kohm (its corners are XSPICE's temporary breakpoints, which do
  not cut the step to a tenth): 13% fewer points, 12-15% less CPU. Whole
  run on the extracted core: 294 s (52,622 points, 179,055 iterations)
  against 424 s (60,265, 200,942), every frame's code the same.
- **Tried and dropped: device bypass (`.option bypass=1`).** 26% less CPU,
  but frame 4's V(INT) moved by +61 mV, frame 5's decision flipped and the
  search ended on 144, not 143. Cause: a bypassed device keeps the charges
  of its last evaluation while its voltages still move by up to reltol x V,
  and the error builds up along INT's ramp.
- **Tried and dropped: chgtol = 1e-12.** 28% fewer points, 11% less CPU,
  but the comparator decided CMP = 1 with INT 22 mV under the target in
  frame 5 and the search ended on 144: the looser charge tolerance relaxes
  the step control in the latch too.
- **Tried and dropped: a B-source clock with no breakpoints.** The
  simulator stepped over the edges (steps of ~2 us), so the pin never saw a
  5 ns edge.
- **Small gains not taken** (first 3 ms, iterations): abstol = 1e-12 -1.5%,
  vntol = 1e-5 -2%. The bolometer noise source without breakpoints cut
  points by 14% but iterations by 5%, and would be another noise draw: kept.
- **What is left is ngspice's own step rule.** The kit buf_1 on CLK needs
  ~0.7 ns steps through each edge, the step may only double a point after
  that, and the switching point takes 13-14 Newton iterations: a bench
  change cannot cut the run by 2.5x.
- **V(INT) at a strobe moved by 1.6 mV with the time step.** Cause: the
  StrongARM, once it fires, kicks INT up by ~1.6 mV for ~60 ns through the
  signal follower, and the reading at STB's crossing landed on that spike
  in one clock source's run and not in the other's. Fix: V(INT) read 20 ns
  before STB crosses 0.8 V.

## Comparator offset and the mismatch row (review F2; bench mc_trim)

Figures are from `signoff sim` with mismatch samples (`--samples 40 --seed
1` for the comparator, 50 for mc_trim) at the named corner (runs for
commits df509a3 to 7b53daf).

- **Comparator offset sigma 8.8-8.95 mV at INT (26 of 40 samples failed the
  bench's own +-5 mV sign checks).** Cause: the StrongARM's input pair
  (pfet_01v8_lvt 6/0.6, 3.6 um2) carried ~85% of the variance and the
  minimum-length latch PMOS most of the rest. Fix: pair 27/2.2 (59 um2),
  latch PMOS 3.2/0.6 and NMOS 1.5/0.6, followers 24/2.4: sigma 2.67 mV at
  tt and 2.36 mV at slow_cold (40 samples each), sign checks at +-25 mV
  passing in 40 of 40, and every crossing's comparator bench right.
- **With that resize the channel's search failed at slow_cold, 45 nA** (CI
  run at 7238aaa): the fourth search frame ended with INT at 0.073 V, the
  signal follower cut off and VOS at 0 V against VOR at 0.52 V, and CMP
  came out 1 ("too little skim"): code 96, 927 mV of error. The resize was
  first taken back. Cause, found in the runs for commit 7b53daf: not the circuit but the
  channel deck's integration. Its waveform showed the latch leading the
  right way (OS 0.30 V, OR 0.11 V, 43 ns after STB), then one 20 ns
  trapezoidal step across the ~15 ns regeneration that landed on the other
  stable state (OS 0.02, OR 0.74), with the strobe inverter's output
  ringing +-13 mV from step to step; frames 1, 2 and 5-9 with INT at
  0.06-0.07 V had resolved right, so the wrong one was a matter of where
  the steps fell. The same deck run to frame 4 decided CMP = 0 with
  method=gear (1.4% more time points), with reltol = 3e-4 (8.5%) and with
  reltol = 1e-4 (27%); the comparator bench, at gear and reltol = 1e-5,
  had been right all along. Fix: the channel deck integrates by gear, and
  the resize is back.
- **The bolometer was never connected in the sample's deck.** Cause:
  `alter rbol = {expr}` in a .control block is not evaluated, so R_bol
  stayed open, the input was off and the ops returned garbage (and each
  sweep took ~5 minutes). Fix: the value from `.csparam`.
- **A figure line broken in two.** Cause: ngspice's stdout and stderr
  interleaved in one pipe. Fix: the two read apart.
- **Vectors lost between analyses ("RHS invalid").** Cause: `let` vectors
  belong to the plot, and the next op starts a new one. Fix: values kept in
  `set` variables.
- **5 of 50 samples at slow_cold stopped on false states of the sink (a
  skim of 5-9 nA or uA at one configuration), and a sample took ~78
  CPU-seconds against 40.** Cause: the sample's run folder had a
  .spiceinit with `ngbehavior=hsa` and `ng_nomodcheck`; with it each op or
  sweep point took 300-2,400 Newton iterations (gmin stepping) and now and
  then settled on another solution. Run again without them, as signoff's
  own runs are, the five samples settled (errors 0.6-17.2 mV) in 35-69
  CPU-seconds each on a loaded machine. Fix: the deck's .spiceinit sets
  only the thread count and the echoed digits; the sample's dc sweeps also
  run before the comparator's transient, and the model still refuses a
  sample whose legs are not those of a settled array.
- **Then 2 of 50 samples at slow_cold still stopped on a false state at one
  sweep point** (the fixed leg at 7.7 nA; one unary step at -48 nA). Cause:
  at ngspice's iteration limits (itl1 100, itl2 50) Newton gave up at that
  point, and gmin and source stepping from scratch settled elsewhere. Fix:
  itl1 = itl2 = 500 in the deck (one of the two settled), and
  model/mc_trim.py runs the sweeps once more from the other end when a
  point lands on a false state (the other settled: error 3.1 mV); a second
  false state fails the sample.
- **2 of 50 samples at slow_cold gave no value once the first cut's
  comparator was back (CI run at 0fb2ef9): offset 23.25 mV, pinned at the
  end of the bisection's +-24 mV.** Cause: the range was sized for the
  resized pair's 2.4-2.7 mV sigma; the first cut's is 8.8-8.95 mV. Fix: +-64
  mV with seven strobes (1 mV): the two samples then read 35.5 and 24.5 mV
  and trimmed within 56.7 and 16.8 mV.

## The model's noise and agreement (benches noise, agree)

Figures from `signoff sim` of each bench at the named corner (runs for commit 7b53daf).

- **The planted C_int fault stopped the noise model instead of raising its
  figure.** Cause: model/noise.py refused an INT node capacitance outside
  1-4 pF as implausible, a design range rather than a reading check, so a
  wrongly sized C_int (0.84 pF) gave no value. Fix: only a reading outside
  0.1-100 pF (a garbled file) is refused; at 0.84 pF the model gives
  9.56 mV at tt and the row catches it.
- **The agreement deck ran nothing ("TSTOP is invalid").** Cause: `tran 10u
  {nframes*tframe}` inside .control; ngspice does not evaluate braces there.
  Fix: the stop time from `.csparam tstop`, used as `$&tstop`.
- **"RHS invalid" after the transient in the agreement deck.** Cause: a
  vector made in the op's plot is not seen once `tran` opens a new plot.
  Fix: the threshold held in a string variable (`set thrv`).

## The logic's bench, reset test and flow (benches logic, flow)

- **The flow could not find the RTL** ("No rule to make target
  .../platforms/rtl/skim_ctrl.sv"). Cause: flow/config.mk's `SKIM_ROOT ?=
  ...$(lastword $(MAKEFILE_LIST))` was expanded late, inside the stock
  flow's Makefile. Fix: an immediate `:=` under `ifndef`.
- **The bench's edge pedestals were wrong (56 failures).** Cause: the
  formula for the pedestal that lands on a code's threshold had its signs
  reversed; the bench's own checks of the edge cases caught it. Fix: ped =
  threshold + steps x 62.5 - V_rst + 42 nA + c x 62.5, in mV and pA.
- **Icarus refused the bench** ("sorry: Overriding the default variable
  lifetime"). Cause: variables initialised inside loops of an initial block.
  Fix: declared at the top of the block.
- **The logic's test inputs would not have been committed.** Cause: `*.log`
  is in .gitignore. Fix: the cases named `*_log.txt`.
- **The flow's check_setup warned of two inputs with no input delay and an
  unconstrained endpoint.** Cause: RST_N and TRIM had only a max delay.
  Fix: an input delay of 0 anchored to the clock as well; the second run has
  neither warning.

## The frame clock at 16 kHz (the channel's CPU time, second step)

- **A channel run still took 11 CPU-minutes at tt, 50 nA.** Cause: the
  64 kHz clock's 2,714 edges, each of which the whole circuit follows
  through the kit buffer: 53,687 time points and 182,984 Newton iterations
  (`signoff sim signoff/channel.toml channel --corner tt --at ped_na=50`
  at commit 8e0d067). Fix: the integration time is the specification's,
  not the clock's, so the frame is counted in fewer, longer cycles: 16 kHz,
  reset 1 cycle (62.5 us, as before), integrate 32 (2.000 ms), strobe 1,
  decide 1. The same run took 22,436 points and 70,880 iterations, the
  same codes, and V(INT) at each strobe within 0.6 mV of the 64 kHz run's
  (the README's CPU ledger names both runs).
- **The channel deck's times in its control section were refused
  (".csparam: no such command", then "RHS invalid" for every line that
  used them).** Cause: `.csparam` written inside `.control`; it is a
  netlist line. Fix: the two `.csparam` lines above `.control`.
- **The logic bench expected the reset switch still closed on the third
  edge after RST_N's release.** Cause: that held only while the reset
  phase was 4 cycles; with one, the third edge already opens it. Fix: the
  reset state checked over the synchroniser's two edges, and the third
  edge checked as cycle 1 of a frame at code 128.


## The drawn front end (layout/BLOCK.py; configuration front_end)

Found while drawing di_input, the integrator, the StrongARM, the bias and
the reset reference, each by `signoff run --only drc,lvs` or `signoff
extract` on a configuration listing the cell (the work committed as fd49158).

- **The followers extracted as standard nfet_01v8.** Cause: the shared
  transistor primitive draws no low-threshold layer. Fix: an lvtn box over
  the followers' strip in layout/integrator.py.
- **The reset switch's gate contact broke poly.4, licon.8a and li.5.**
  Cause: a 0.15 um gate leaves no room for a contact pad beside the
  diffusion, and Magic wants the 0.08 um enclosure on both sides of one
  direction. Fix: the pad ends 0.155 um from the diffusion, poly and li run
  0.08 um past the contact left and right.
- **capm.8 under C_int's second plate.** Cause: VSS via stacks within 0.1 um
  of the capacitor layer; the tie also depended on the plate's size, so the
  planted quarter-area fault would have left the bottom plate floating and
  failed LVS rather than the noise row. Fix: a met2 VSS rail to the plate's
  bottom-left margin.
- **reset_ref's first draw failed LVS with one net too many.** Cause: the
  shorted dummy gate in the bias diode's column was left floating: its li
  gate contact never reached the VSS bars beside it. Fix: an li bar from
  the region below the dummy to the region above.
- **The trim's smallest steps, 7 to 8, 23 to 24 and so on, were 48 pA at
  tt and 42 pA at fast_hot instead of 62.5 (review G3).** Cause: each 2-unit
  shunt of the M-2M divider carried 1.5-2% less than the deeper ladder
  beyond it, so each bit was 1.96 rather than 2 times the next, and the
  error added up towards b3. A larger or smaller single root can't cure it:
  the shortfall moves with the outputs' voltage, not the root. Fix: b3's
  shunt on a root of its own (three pieces against the rest's two pieces
  and a unit) and a one-unit termination, within the same 135 slots. The
  steps are now 56.1-68.6 pA at tt and 56.8-65.4 at fast_hot; slow_cold
  stays out by up to 1.2 pA (the design's section on mirror_array says
  why), and the half-LSB leg fell from 33 to 25 pA.
- **The first drawn StrongARM missed its offset: CMP read 0 at +25 mV and
  the bisection stopped at its +50 mV end (tt).** Cause: the comparator is
  very sensitive to uneven wiring capacitance on its latch nodes (on the
  schematic, 1 fF from OR to STBB moves the offset by +17 mV at INT, while
  even loads of 15-22 fF on both sides move it by -0.5 mV). The first
  channel order put STBB beside OR (5.3 fF against 1.8 fF on OS), and OS's
  stubs crossed XS, XR and T where OR's did not. Simulating the extraction
  with parts of its capacitors removed found it: the devices alone 1.4 mV,
  the capacitors among XS, XR, T, OS, OR and the supplies alone 29.8 mV.
  Fix: mirrored trunks, straps and logic; STBB on a top track over a VSS
  shield, with trunks on both sides; each channel's track order written so
  that the two sides' nets see mirror-image neighbours (40.7 mV with the
  shield alone, 18.1 with the mirroring, 2.5 / 1.3 / 4.5 mV at tt /
  slow_cold / fast_hot with both).
- **The input pair drawn as one A B B A strip gave XS twice XR's drain
  junction (10.8 against 5.4 um2).** Fix: two strips, A B and B A, each side
  with two end regions.
- **VTGT dipped 383 mV at the strobe's fall (tt, schematic, review G5).**
  Cause: the fast reset of XS and XR pulled the fully-on pair's channel
  charge out through VOR, which reaches VTGT through the replica follower's
  gate. Tried: a weak strobe-inverter PMOS (0.42/20, slow STBB rise) and
  0.42/1 drain switches: 21.5 mV at tt on the comparator bench, offset row
  met. A 0.42/8 switch (56 mV) had been refused: its gate charge pushed XS
  and XR to -0.5 V at the decision edge.
- **With that soft fall the whole channel mis-decided: CMP 0 at V(INT) =
  1.018 and 1.111 V, code 141 and 142 mV of error at tt, 50 nA; 267 mV at
  tt, 45 nA; 138 mV at slow_cold, 55 nA** (`signoff run
  signoff/channel.toml` on the work committed as fd49158). The comparator
  bench had passed at every corner. The earlier netlist as the strongarm's
  schematic decided right in the same run; the soft-fall netlist as its
  schematic read CMP = 1 at 0.07 V. Cause not established (a slow STBB rise
  leaves the latch powered while its outputs are pulled down, and the
  channel drives STB through the logic's kit cells, not the bench's buf_1).
  Fix: the strobe inverter back at 0.84/0.3 and the drain switches at
  0.42/0.15; the kick on VTGT stays, recorded with its charge.
