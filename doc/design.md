# trope-skim: design of the blocks

Why each block of the column is built as it is, for a colleague taking the
IP. The sizes and their one-line reasons stand beside the devices in
`netlist/`; the layout of each block is `layout/BLOCK.py`. Figures name the
run that made them. The block figures below were made while each block was
drawn, on the work committed as fd49158: CONFIG in a command is a copy of
signoff/channel.toml, and CORECONFIG one of signoff/skim_core.toml, in which
only the cells that the run names were drawn (the others still schematics).
The signed-off figures, with every cell drawn, are the README's and the
datasheet's.

## di_input

The direct-injection input takes the bolometer's current into the
integrating node. It is one PMOS common-gate stage: source and its own n-well
on the detector node DET (no body effect), gate on the row's quiet 1.0 V
target VTGT, drain on INT. The bolometer (10 Mohm at a 50 nA pedestal) runs
from VBOL to DET, and the PMOS holds DET at V_TGT + V_SG, so the bolometer's
bias does not move with INT.

We use pfet_01v8, not the LVT device: its ~1 V threshold puts DET at
V_TGT + V_SG = 1.69-1.87 V for 45-55 nA (V_SG from 0.69 V at ff, 70 C to
0.87 V at ss, 0 C, inside the input's budget of 0.55-0.95 V), so V_SD >= 0.28 V with INT
at the top of its window (1.4 V) and <= 1.82 V with INT pinned at 0.05 V in a
search frame.

Sizes. W/L = 40 in all brings V_SG at ss, 0 C below 0.9 V (W/L = 10 gave
0.94-0.95 V at 50-55 nA). 1000 um2 of gate keeps its flicker small, and the
bolometer (gm ~1.3 uS against 10 Mohm) degenerates what is left by ~14. The
device is drawn as eight fingers of W = 25 um, L = 5 um (it was four of 50 um
in the schematic before the layout): the same W/L and area, and the block is
28.8 um wide, inside a 34 um column pitch. L = 5 um is inside the card's
4-8 um bin and W = 25 um inside its > 7 um bin, the bins of the 50 um
fingers, so the model is the same. The fingers are repeated instances, not
m=, so each draws its own mismatch.

Layout (28.8 x 48.0 um, 1383 um2). One diffusion strip 25 um wide crossed by
the eight gates; source and drain strips alternate with sources at both ends
(five DET strips, four INT strips), so each INT strip serves two fingers and
is one contact row high: 40 um2 of drain junction on INT in all. Two met2
straps run over the strip, INT on the right (towards the integrator), DET on
the left; the gates are contacted on the left and joined in li (no current
flows in VTGT). An n+ ring in the n-well surrounds the device and ties the
well to DET; the DET strap lands on it at the top and the bottom.

Flatness. The stage's output resistance is ro (1 + gm R_bol); the locked row
input_flatness_extracted holds the current it delivers to within 250 pA
across INT = 0.6-1.4 V at 50 nA (0.5%, the same share as the skim's), since
the pedestal passes the input as it passes the sink. The bench frontend
measures it on a second copy of the extracted input whose INT is swept by a
source, with VBOL set for 50 nA at INT = 1.0 V.

Gate capacitance on VTGT. A row's VTGT line drives every column's DI gate,
so its driver is sized from the gate's capacitance at the operating point:
0.237 pF at 1 kHz at tt, with DET on its bolometer (DET follows the gate
below ~10 kHz, which bootstraps C_gs); a scratch AC sweep of the same
circuit gave 0.267 pF above 1 MHz, where DET no longer follows.

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| V_DET at reset, 50 nA (V) | 1.7937 | 1.8652 | 1.6925 | frontend |
| V_SD at INT = 1.4 V (V) | 0.394 | 0.465 | 0.292 | frontend |
| V_SD with INT pinned at 0.05 V (V) | 1.741 | 1.812 | 1.640 | frontend |
| input current at INT = 1.0 V (nA) | 50.001 | 49.996 | 50.007 | frontend |
| input change, INT 0.6-1.4 V (pA, row <= 250) | 182.4 | 197.5 | 166.3 | frontend |
| gate capacitance on VTGT, 1 kHz (pF) | 0.237 | 0.239 | 0.238 | frontend |

Runs: `signoff sim CONFIG frontend --corner C` (signoff/channel.toml with the drawn di_input and
integrator; strongarm, reset_ref and bias as schematics), on the work
committed as fd49158; 66-69 CPU-seconds a corner.

<!-- skim -->

## skim_sink

The sink takes the 50 nA pedestal out of INT. It is the top half of a set of
subthreshold self-biased cascodes (SBC): the bottoms are the units of
mirror_array, and the three tops here share the gate line VG with them.

| top | drain | source | serves |
|---|---|---|---|
| output | INT | SUMX | 42 to 58 units (W/L 1.05 to 1.45) |
| dump | VDD | DUMPX | 0 to 16 units (W/L <= 0.4) |
| reference | IREF | REFX | 50 units (W/L 1.25) |

Each top has at least 100 times the W/L of the bottoms it serves, so its
source sits at U_T ln(1 + alpha), about 0.12 to 0.15 V. The bottoms, in weak
inversion, carry their full current at that V_DS, and the top's gain
(1 + alpha) multiplies the output resistance: that is what holds the skim
flat across INT = 0.6 to 1.4 V.

**Reference loop.** IREF is the reference node D. The bench's 50 nA flows
into it, through the reference top and the 50 reference units to VSS. A
native NMOS follower (gate D, source VG) drives the ~35 pF of unit gates
(~100 pF when VG is high), so the gate line is a follower's output, not a
node charged by 50 nA. D = VG + V_GS(native): 0.34 V at fast_hot to 0.63 V at
slow_cold, so the bench's 1 Gohm takes at most 1.3% of IREF and D stays
under 0.7 V (review F7).

The loop (D, follower, VG, reference leg, back to D) has its dominant pole at
D. Its other poles are the units' own: a unit is three 19 um pieces in series
at 1 nA, and its current lags its gate by ~20 deg at 10 kHz and ~45 deg at
25 kHz (the chain's inner nodes). With C_D = 12.9 pF the loop crosses at
about 8 kHz with more than 60 deg of margin at every corner, with or without
the bench's 2 pF (4.2 pF gave 26 deg without it). So the loop's small-signal
time constant is ~16 us, and a first estimate of 3 us, which left out the
units' chain delay, was wrong by five.

**Start-up.** At power-on VG = 0 and D would charge at IREF / C_D. A replica
on VG (XSR) senses the reference leg's current against a pull-up chain
(XSP1-4) whose gate is D: while the replica carries less than the pull-up,
node SU rises and the injector XSI lifts D. Once the leg conducts, the
replica holds SU near VSS and the injector is off (V_GS < 0). The replica is
the units' long-channel card at 7 times the leg's W/L, so this tracks the
leg's current over corners, not a fixed VG. With D at its level the pull-up
is weaker (V_SG = VDD - D): that is the start-up's idle current, 34 nA at tt,
1.5 nA at slow_cold, 133 nA at fast_hot. A gate line precharged high empties
through the clamp XCL into D (the leg sinks it) and through the follower's
tail. A brown-out with D held leaves the pull-up off (VDD - D < |V_TP|) and
the replica on: no kick.

**The follower's tail (review G6).** With a 305 kohm tail (1.5 uA) the
start-up from a precharged gate line took 84.5 us at fast_hot against the
row's 100, and the loop's phase margin was 66.1 deg against 60. A 203 kohm
tail (2.2 uA) empties a precharged gate line faster and raises the
follower's pole above the loop's crossing:

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| start-up, worst case (us), 305 kohm | 77.5 | 81.5 | 84.5 | README's CI run at 865d03c |
| start-up, worst case (us), 203 kohm | 73.9 | 76.5 | 76.4 | `signoff sim signoff/channel.toml startup --corner C` on the extracted core, the work committed as fd49158 |
| loop phase margin (deg), 305 kohm | 66.5 | 67.3 | 66.1 | README's CI run at 865d03c |
| loop phase margin (deg), 203 kohm | 67.6 | 68.3 | 67.3 | `signoff sim ... sink_loop --corner C`, same tree |
| the sink's own VDD current (uA), 203 kohm | 2.25 | 2.24 | 2.26 | startup's sink_idd_na, same runs |

The tail costs 0.7 uA more from VDD, against a supply row of 8 uA.

**Layout.** Under one MIM plate (C_D, 80 x 80 um), whose met3 bottom plate on
VSS shields everything beneath from the D plate above it. On the left, the
tops in one stack: output and reference tops interdigitated in 2-finger
units, A B B A A B B A A B, the dump top below them, p+ tap strips between
the units; INT and SUMX leave on the left, REFX and IREF on the right, VG's
gate contacts on the right, so INT never meets D or VG. On the right, the
replica, the follower's tail (res_high_po strips joined in li), the native
follower in its HVI ring, the clamp, the injector and the start-up chain in
its n-well.

## mirror_array

The mirror array holds the bottom halves of the skimming sink's
self-biased cascodes: identical nfet_01v8 units on the gate line VG, each a
series chain of three pieces W = 1.42 um, L = 19 um (the card's last bin
ends at L = 20.2 um, so a longer device has to be a chain). Unit W/L =
1.42/57 = 1/40.1 (<= 1/40, so a top of 100 x the bottoms' W/L stays
buildable), gate area 80.9 um2 (the floor that mismatch and flicker set).

| leg | units | drain |
|---|---|---|
| reference | 50 | REFX: the reference SBC, 50 nA from IREF |
| fixed | 42 | SUMX: 42 nA, always skimmed |
| U0-U14 | 15 | 1 nA each, steered at the drain by an NMOS pair: T_i = 1 to SUMX, TB_i = 1 to DUMPX (upper nibble, unary) |
| ladder | 15 units and 5 pieces | an M-2M divider of one unit's 1 nA: B3..B0 = 500, 250, 125, 62.5 pA and HALF = 31.25 pA, each steered like a unary leg; the ladder's termination always goes to DUMPX |
| aux | 10 | IAUX: 10 nA for the bias block's PMOS diode |
| dummies | | gates, sources and drains on VSS (off the gate line) |

The nominal skim into SUMX is 42 + u + n/16 + h/32 nA for code 16u + n and
HALF = h.

**The divider.** In weak inversion a unit's current is
G (exp(-VS/UT) - exp(-VD/UT)), G set by VG: the units are conductances in
the pseudo-voltage exp(-V/UT), so a ladder of units whose outputs all sit
near the same pseudo-voltage (SUMX and DUMPX, both ~0.12 V under their tops,
pseudo-voltage ~0.01) splits a unit's current by 2 at each node, whatever VG
and the corner. Series leg = 1 unit, shunt leg = 2 units in series:

    NR3 -[2u]- NB3        NL0 -[1u]- N2        (NR3, NL0: the roots, below)
    N2  -[2u]- NB2        N2  -[1u]- N3
    N3  -[2u]- NB1        N3  -[1u]- N4
    N4  -[2u]- NB0        N4  -[1u]- N5
    N5  -[2u]- NH         N5  -[1u]- DUMPX (termination)

**Roots.** Series stacks carry more than I/N on the card (review R11): with
VSS as its root the ladder carries 5.7% (tt) to 8.7% (fast_hot) more than
one unit, so the lower nibble's full scale (15/16) equals a whole unit and
the step at every 16th code vanishes (1 pA at tt, -9 pA at fast_hot: not
monotonic). The first cut's ladder root was therefore NL0, 5 unit pieces in
parallel to VSS (15 units of conductance in series with the ladder): the
ladder then carried one unit within 2.5% at every corner.

**The lower nibble's MSB (review G3).** That first cut left the smallest code
steps at 7 to 8, 23 to 24, 39 to 40 and so on: 48.2 pA at tt and 42.4 pA at
fast_hot instead of 62.5. The stacks' excess is not only a scale: the
2-unit shunt at each node carries 1.5-2% less than the rest of the ladder
beyond it (a deeper stack), so each bit is 1.96 rather than 2 times the
next, and the error adds up towards b3 (b3 487 pA against b2 + b1 + b0 =
440 pA at tt; b0 64.7 and b1 126.7 run high). The shortfall moves with
the outputs' voltage (it halves with the outputs at 0.08 V instead of
0.13 V), not with the root's size, so no single root cures it. The second
cut changes three things, all within the same 135 slots:

- b3's shunt has its own root NR3 (the slot r2 c16: three pieces in
  parallel, 9 units of conductance) and the rest of the ladder keeps NL0;
  the 3:2 split of the root lifts b3 against the rest by the missing 2%.
- NL0 is the centre slot's two pieces plus one whole unit (slot r4 c12,
  LU): that sets the ladder's full scale against a unary unit, so the step
  at every 16th code is centred over the corners.
- The termination is one unit (Ta) instead of two, which brings the last
  stages' ratios (b0 against b1, b1 against b2) back towards 2; the
  half-LSB leg falls to ~25 pA (0.4 LSB instead of 0.5).

The units stay identical, and the ladder's units stay where the
common-centroid grid put them. The code sweep bench measures each leg at
every corner for the model.

**What is left.** The steps lie within 56-69 pA (+-0.1 LSB) at tt and
fast_hot on the extraction, not at slow_cold (55.75 and 70.15 pA). The step
at every 16th code (a unary unit against the ladder's full scale) spans
13.3 pA over the corners and codes (56.8 at fast_hot, code 15, to 70.1 at
slow_cold, code 239), wider than the 13 pA window: the ladder's full scale
moves ~1% against a unary unit from slow_cold to fast_hot, whatever its
root, and SUMX and DUMPX move apart with the code (the tops' source
voltages at 42 and 58 nA), which moves every step type by ~4 pA from code 0
to code 255 (b0 into SUMX falls 7% from code 0 to code 248). The roots can
centre that spread but not narrow it; narrowing it needs SUMX and DUMPX to
stay together over the code (the tops' sizes, in skim_sink).

**Devices.** 133 units x 3 pieces = 399, 5 root pieces, 1 inner dummy
piece, 68 ring dummies (one piece each: the edge only needs its
neighbouring piece), 40 switches: 513 in all (skim_sink adds 13: 526 for
the sink and the array).

**Steering switches** at the legs' drains: nfet_01v8 W = 0.42, L = 1. Their
gates swing 0 / VDD from kit inverters, their channels sit at ~0.12 V, so on
they drop microvolts at 1 nA; off (V_GS ~ -0.15 V, V_DS < 25 mV) they leak
~7 fA at fast_hot. L = 1 um keeps that leak and the charge they inject at a
code change small.

**Common-centroid placement** (5 rows x 27 columns of units, each unit a
column of its three pieces, point-symmetric about r2 c13; the ring of
dummies around it). R ref, F fixed, A aux, Uk unary leg k (partners k, k+1
sit point-symmetric, so each pair of thermometer steps has its centroid at
the centre), ladder units: Bxa/Bxb the two units of bit x's shunt, Ha/Hb the
half-LSB shunt, Ta the termination, S1-S4 the series units, LU the rest's
root unit; LR the rest's root pieces (two in the centre slot r2 c13 beside
one dummy piece), LR3 b3's root (three pieces in r2 c16); d dummy.
Centroids of R, F and A are all at r2 c13.

           -1   0   1   2   3   4   5   6   7   8   9  10  11  12  13  14  15  16  17  18  19  20  21  22  23  24  25  26  27
     r-1    d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d
     r0     d   A   F   R   R   F   R   F   R   R   F   R  S1  Ha B1a  Ta  S3   F   R   R   F   R   F   R   R   F   R   A   d
     r1     d   A   F   R   R   F   F   R   R   F   R B3a U10  U6  U2  U8 U12 B2a   F   R   F   F   R   R   F   F   R   A   d
     r2     d   A   R   F   F   R   R   F   F   R B0a U14  U4  U0  LR  U1  U5 LR3 B0b   R   F   F   R   R   F   F   R   A   d
     r3     d   A   R   F   F   R   R   F   F   R   F B2b U13  U9  U3  U7 U11 B3b   R   F   R   R   F   F   R   R   F   A   d
     r4     d   A   R   F   R   R   F   R   F   R   R   F  S4  LU B1b  Hb  S2   R   F   R   R   F   R   F   R   R   F   A   d
     r5     d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d   d

Figures of the extracted array (`signoff sim CORECONFIG codesweep --corner C`
and `... sink_flat --corner C`, a scratch copy of signoff/skim_core.toml on
the GDS drawn from layout/mirror_array.py and layout/skim_sink.py, on the
work committed as fd49158):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| smallest code step (pA) | 56.09 | 55.75 | 56.82 |
| largest code step (pA) | 68.55 | 70.15 | 65.44 |
| mean step (pA) | 61.53 | 61.35 | 61.73 |
| b3, b2, b1, b0 leg (pA) | 492.4, 246.2, 124.2, 60.4 | 490.3, 245.0, 123.5, 60.2 | 495.4, 248.8, 126.5, 62.4 |
| half-LSB leg (pA) | 25.05 | 24.98 | 26.57 |
| one unary leg (pA) | 986.4 | 983.8 | 988.9 |
| skim at code 0 / 255 (nA) | 41.63 / 57.32 | 41.53 / 57.18 | 41.76 / 57.51 |
| skim flatness, INT 0.6-1.4 V at 50 nA (pA) | 39.08 | 44.69 | 31.36 |

The first cut (one root of five pieces, a two-unit termination), same bench
at tt: smallest step 48.28 pA (7 to 8), largest 64.80 pA; b3 487.3, b2
248.4, b1 126.7, b0 64.7, half-LSB 33.0 pA. On the schematics at
fast_hot: 42.4 and 67.6 pA.

## integrator

The integrator is the node INT itself: the integrating capacitor C_int, the
switch that resets INT to the reset reference's level VRST before each
frame, and two matched source followers that carry INT and the target VTGT
to the comparator at a lower common mode (VOS and VOR).

C_int is 2 pF of cap_mim_m3_1 from INT to VSS, as two 1 pF plates:
C = 2 fF/um2 x (w + 0.15)(l + 0.15) = 2 fF x 22.36^2 = 1.000 pF a plate at
w = l = 22.21 um. The top plate (met4 over capm, the first terminal) is INT,
the met3 bottom plate VSS.

Reset. A minimum pfet_01v8 (0.42/0.15) from VRST (1.40 V) to INT, gate RSTB
(low = reset; RSTB comes from a kit inverter, full swing), n-well on VDD.
Minimum size keeps its channel charge (~0.3 fF x 0.5 V) and gate overlap
small: the step on INT as it opens is 0.10-0.17 mV over the corners. Off, it
leaks ~1 fA with INT in the 0.6-1.4 V window (0.6 pA at INT = 0, ss 0 C).
With INT above VDD in a search frame, INT becomes its source and it leaks
INT towards VRST: 93 pA at 1.87 V and 0.7 nA at 1.95 V (VDD 1.62 V, 0 C),
where INT is far above the target and the sign of the decision is not at
stake.

Followers. nfet_01v8_lvt on INT (-> VOS) and a matched replica on VTGT
(-> VOR): same size, same 0.25 uA tail, same load (the comparator's input
pair), so their level shifts cancel in VOS - VOR. W/L = 24/2.4 puts them in
weak inversion: VOS = INT - 0.48 V at ss, 0 C (the comparator bench at the
two ss, 0 C crossings), so VOS >= 0.17 V at INT = 0.65 V. 58 um2 each gives
0.72 mV of Vth sigma, 1.0 mV for the pair (12/1.2 gave 2 mV of the
comparator's offset budget at INT, review F2); L is inside the 2-4 um bin.
Each follower is drawn as four 6/2.4 fingers, which fall in the card's
5-7 um bin rather than the > 7 um bin of one 24 um device: at 0.25 uA with
the gate at 1.0 V (27 C, scratch operating points) the source sits 1.6 mV
lower at tt, 1.0 mV at ss and 2.1 mV at ff, alike for both followers.

Tails. nfet_01v8 mirrors (W 2.5, L 10 um each) of a diode fed with ~0.25 uA
at IBSF by the bias block (~0.62 V at tt); they keep ~90% of their current
at V_DS = 0.1 V; L is inside the 8-20 um bin. Each is drawn as two 1.25/10
fingers (the same bin): 25 um2 a tail, 0.78 mV of Vth sigma with the card's
width factor at 1.25 um (0.71 mV as one 2.5 um device), about 0.8 mV of
follower offset.

Layout (48.1 x 30.9 um, 1487 um2). The two plates lie side by side (capm
1.2 um apart) on one met3 sheet (VSS); their met4 top plates are joined by a
met4 bridge, and nothing is drawn above them. INT leaves the plates at the
top-left corner through a met4 tongue past the sheet's edge, via3 and via2
down to met2, and the reset switch sits at that corner in its own n-well,
with RSTB and VRST leaving to the left: the reset's edges stay at the node's
edge, away from VOS. The sheet shields the devices beneath it from INT:
- the followers, one nfet_01v8_lvt strip 6 um wide with ten L = 2.4 um
  gates on a common VDD drain, in the order D A A B B B B A A D (A the
  signal follower, gate INT; B the replica, gate VTGT; D dummies, gate,
  source and drain on VDD, which LVS drops). The source strips are VOS, VOR,
  VOR, VOS, so each follower's four fingers share one centre. INT's gate
  contacts are on the left, VTGT's on the right; VDD, VOS and VOR run in met2
  straps over the strip;
- the tails, eight nfet_01v8 columns W 1.25 L 10, drains at the top and
  sources on a p+ tap strip at the bottom, in the order D C A B B A C D (A the
  signal tail, B the replica tail, C the diode, D dummies on VSS). The six
  active gates are one poly band (IBSF), contacted in the gaps beside the
  diodes.
A p+ tap strip along the followers and under the tails is VSS, and a met2
rail under the cell joins it to the sheet at C_int's bottom-left corner. The
extraction puts ~0.1 pF of wiring on INT to VSS, part of the whole node's C.

Noise. The locked row output_noise_extracted (noise.total_mv <= 5 mV at
every corner) runs the model over .noise with this cell and the input drawn;
the bench measures the whole INT node's capacitance at the corner and the
model integrates the PSDs through the 2 ms window.

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| injection as the switch opens (mV) | 0.128 | 0.101 | 0.167 | frontend |
| follower offset VOS - VOR at INT = 1.0 V (mV) | 0.0047 | 0.0042 | 0.0054 | frontend |
| reset settling (us) | 1.33 | 0.96 | 1.34 | frontend |
| front end's VDD current (uA) | 0.503 | 0.501 | 0.506 | frontend |
| whole INT node's C at the trimmed code (pF) | 2.427 | 2.688 | 2.178 | noise |
| trimmed code at 55 nA | 225 | 228 | 221 | noise |
| output noise, total_mv (mV, row <= 5) | 3.345 | 3.031 | 3.710 | noise |

Runs: `signoff sim CONFIG BENCH --corner C` (signoff/channel.toml with the drawn di_input and
integrator; strongarm, reset_ref and bias as schematics), on the work
committed as fd49158; frontend 66-69, noise 36-46 CPU-seconds a corner.

## reset_ref

The reset reference drives VRST, the level that the reset switch puts on the
2 pF integrating node at the start of every frame: VRST = 1.4 x VTGT =
1.40 V. It is a two-stage Miller OTA in a non-inverting loop of gain 1.4
set by a res_high_po divider, with 10 pF of MIM decoupling on VRST. VTGT
only sees a MOS gate, so the target line carries no current into the block.

**Topology.** An NMOS input pair (nfet_01v8, weak inversion at the 1.0 V
common mode; TAIL sits at 0.38-0.46 V) with an LVT PMOS mirror load, and an
LVT PMOS common-source output stage. LVT on both PMOS because pfet_01v8
needs V_SG ~1.03 V at ss, 0 C, which would leave the input pair ~0.1 V of
V_DS at VDD = 1.62 V; LVT needs 0.26-0.57 V. The LVT output device is what
lets VRST = 1.40 V hold at VDD = 1.62 V: its V_SD is 0.22 V there, above the
~0.1 V it needs at this current density.

**Bias.** The bias block sources ~0.26 uA into IBOTA, a diode of 5 identical
nfet_01v8 units (W 2, L 3: L in the 2-4 um bin, W in 1-3; ~52 nA each at
V_GS ~0.45-0.55 V over the corners), mirrored to a 2-unit tail (0.1 uA, 50 nA
a side) and an 8-unit output sink (0.4-0.45 uA). The units are repeated, not
multiplied, so each carries its own mismatch. A low tail current keeps gm1,
and with it the Miller capacitor, small: slew I_tail/C_c = 26 mV/us. The sink
pulls VRST back down after a reset from a high INT: ~0.6 uA into 12 pF is
50 mV/us.

**Sizes.** Input pair W*L = 7.5 um2 a side: ~1.7 mV sigma of offset. Load
W*L = 6 um2 a side: ~4 mV sigma referred to the input, ~6 mV at VRST, which
the trim search absorbs. Output stage 11 x the load's W/L (W 22, L 3) for
its quiescent ~0.6 uA (sink 0.45 + divider 0.14) at the load's V_SG; the
loop sets its current, so a ratio error only moves N2.

**Compensation.** 4 x 1 pF MIM (22.2 um square) from N2 through Rz to VRST
put the loop's unity gain near 33 kHz, a quarter of the output pole gm5 /
C_VRST (gm5 ~10 uS: ~130 kHz with 12 pF on VRST). Rz, 250 kohm of
res_high_po (w 0.35, l 250), ~2.5/gm5, turns the right-half-plane zero into
a left-half one near 270 kHz (3 pF without Rz left 60-62 deg).

**Divider and decoupling.** 7 identical res_high_po units (w 0.35 um,
l 1435 um, ~1.43 Mohm each; 10 mm of poly), 2 above FB and 5 below:
VRST/FB = 7/5 = 1.4 at 0.14 uA. The 10 x 1 pF decoupling holds VRST while
the reset switch shares it with the 2 pF node (a 0.23 V dip from INT = 0 in
the first cut; 0.19 V on the drawn cell at tt, below).

**Supply** at tt: tail 0.10 + output stage 0.45 + divider 0.14 = 0.70 uA
from VDD, plus the 0.26 uA that the bias block sends in at IBOTA: ~1.0 uA.

**Layout** (layout/reset_ref.py, 109.2 x 131.3 um = 14,336 um2). One row of
device columns at the bottom, a met1 channel above it, the divider above the
channel and the MIM over the divider:
- The input pair is one diffusion of four fingers (W 1.25, L 3) in the order
  A B B A (A = FBI's side, B = VTGT's), drains N1 N2 N1 at the ends and in the
  middle, sources on TAIL between them: common-centroid along the column.
  The LVT load is drawn the same way (four fingers W 1.0: diode, mirror,
  mirror, diode), and the output stage as four fingers of W 5.5, both in one
  n-well with their n+ taps. The 15 bias units and one shorted dummy gate
  are four NMOS columns of four gates, each with its p+ tap strip.
- The divider is 102 res_high_po strips (w 0.35, l 102.5) at one 1 um pitch:
  seven units of 14 strips (1435 um) in the order B B T B T B B, so that the
  top leg's two units and the bottom leg's five have their centroid on the
  middle unit; two shorted dummy strips (both ends on VSS) at each end. Series
  strips are joined in li (netgen merges series resistors). Rz (4 strips of
  62.5 um) sits beside it.
- The 14 MIM units sit in a 4 x 4 grid of slots over the divider. Their met3
  bottom plates are one VRST plane (the decoupling units' top plates are
  VSS, the Miller units' top plates NZ, the right-hand column), so the plane
  shields the divider from the met4 plates above; nothing is routed above
  met2 under them. Each plate group reaches its channel track by one stack.
- FBO (the divider's tap) and FBI (the pair's inverting gate) are two ports on
  separate labelled met1 tracks; the level above joins them.

**The loop break.** The stability bench simulates the drawn cell's flat
extraction, which has only its ports, so the loop is broken where the block's
ports allow: between FBI and FBO, which the channel joins one level up. The
bench puts Middlebrook's series voltage and shunt current between them on the
extracted cell, so every parasitic of the drawn divider, Rz and plates is
inside the loop that it measures; the only wire that the bench does not hold
is the join above the cell. Port order: VTGT VRST FBO FBI IBOTA VDD VSS.

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| phase margin, worse of switch on/off (deg) | 77.06 | 78.15 | 76.31 | `signoff sim CONFIG stability --corner C` (extracted reset_ref, schematic bias) |
| phase margin, switch off (deg) | 79.19 | 80.26 | 78.39 | same |
| unity-gain frequency, switch on (kHz) | 31.3 | 29.3 | 32.7 | same |
| DC gain (dB) | 72.7 | 70.1 | 70.7 | same |
| VRST (V) | 1.3995 | 1.3995 | 1.3992 | same |
| block supply current (uA) | 0.703 | 0.685 | 0.730 | same |
| settling to 1 mV after a reset, worst (us) | 17.6 | 19.3 | 16.3 | `signoff sim CONFIG resetref --corner C` |
| VRST dip from INT = 0 (mV) | 189.5 | 170.3 | 202.6 | same |
| VRST rise from INT = 1.95 V (mV) | 84.4 | 83.6 | 84.6 | same |
| kick on VTGT (uV) | 76 | 59 | 99 | same |
| phase margin with the Miller units' far plate on VSS (planted fault, deg) | 14.7 | | | patched copy, same command at tt |

## strongarm

The comparator decides once a strobe whether INT ended above the target. It
is a dynamic StrongARM comparator between the two followers' outputs (VOS
from INT, VOR from VTGT), with a PMOS input pair and a NOR SR latch that
holds the decision through the next cycle.

**Operation.** STB low (reset): the tail is off and four NMOS switches hold
both latch outputs (OS, OR) and both pair drains (XS, XR) at VSS. STB high
(one 62.5 us cycle): the clocked tail feeds the pair; the side whose gate is
lower conducts more and its output wins high: OR high when VOS > VOR. The
outputs reset low, so CMP comes from a NOR SR latch (a NAND latch would read
1 in every reset, review R1): OR high sets CMP = 1, OS high clears it, and
with both low it holds through the decide cycle. OS and OR reach the latch
through two inverters each, so that each sees one small load whatever the SR
latch holds; CMP leaves through an inverter, with a matched dummy inverter
on the other latch node. There is no static path: the tail is off in reset
and the regenerated latch and the NOR gates are CMOS, so only leakage flows
between strobes.

**Why a PMOS, LVT pair.** The inputs sit at 0.45-1.05 V, which leaves a
pfet_01v8 too little V_SG at 1.62 V, and where an NMOS pair would have no
headroom. The pair is pfet_01v8_lvt, W/L 27/2.2 a side (59 um2: sigma(Vth)
1.42 mV each, 2.0 mV for the pair, ~2.5 mV at INT), wide for a gm/I near weak
inversion so that the latch's own offset is divided by the pair's gain. Each
side is drawn as two fingers of 13.5/2.2, inside the card's L 2-4 um and
W 7-100 um bin.

**Offset (review F2).** Mismatch samples of the first cut (pair 6/0.6,
latch PMOS 1.2/0.15) gave sigma 8.8-10.7 mV at INT, the pair ~85% of the
variance and the latch PMOS most of the rest. The sizes are for sigma <=
4 mV at INT with the followers: the follower's gain, ~0.8 in weak inversion
with its body on VSS, scales an offset at VOS by 1.25 at INT. Latch PMOS
3.2/0.6 and NMOS 1.5/0.6 (1.9 and 0.9 um2, sigma(Vth) 4.2 and 4.0 mV; 1.2/0.15
and 0.84/0.15 gave 14 and 12 mV). Comparator bench, 40 samples, seed 1,
schematic: sigma 2.67 mV at tt and 2.36 mV at slow_cold (the first cut 8.84
and 8.95 mV in the same draws' runs; runs not named in the old header).

**Other sizes.** The tail is long (L 2.5 um) so that T rises over ns, not a
fraction of one: a softer kick on the followers. The logic is at minimum
length except its PMOS, at L = 0.3 um: pfet_01v8 at 0.15 um leaks ~20 nA per
off device at ff, 70 C (69 nA in all), and at 0.3 um under 1 pA. Widths sit
off the bin edges.

**Kickback at the strobe's rise.** T sinks to ~0.5-0.7 V in reset, and the
pair's gate charge kicks both follower outputs at each edge. It is common
mode, and the comparator bench prints it (kick_*). At tt: VOS +0.29 V at the
rise, back within 0.8 us as the follower's 0.25 uA tail takes it down (the
first cut: 0.13 V, 70 ns); VTGT, with its 10 kohm and wire alone, 7 mV for
84 ns at the rise (8.4 mV for 79 ns without the wire, tt, schematic, today's
sizes). In the channel, with the DI gate on VTGT too, the channel
bench prints the run's largest dip as vtgt_dip_mv: 163 mV at slow_cold
(45 nA), against 32 mV with the first cut (review F3).

**The strobe's fall and VTGT (review G5).** At the fall the reset switches
pull XS and XR from VDD to VSS and T follows them down: the pair, fully on
after the decision (V_SG ~1.2 V), loses its channel charge through its gates
into VOR and VOS. VOR fell to 0 V, and the replica follower's gate drew the
dip out of VTGT: 0.32 V for 12 ns with the old estimated wire load, 0.38 V
for 11 ns without it (tt, schematic). One column decides before it, but a
row's columns share VTGT. The charge that one strobe's edges move through the
target's 10 kohm, integrated over 1 us after each edge with each sign apart,
was 24 fC out and 25 fC back at the rise and 66 fC out and 66 fC back at the
fall: the net is under 1 fC, so a strobe leaves no charge on the line, but
its fall moves 66 fC each way within ~10 ns.

A soft fall was tried, and taken back (below): the strobe inverter's PMOS
(STBB's rising edge) weak, 0.42/20 drawn as two 0.42/10 pieces in series (a slow STBB rise),
and the switches on the pair's drains 0.42/1 (XS and XR fall
more slowly, and are still reset within 1 us of a 62.5 us phase). The
decision edge (STBB falling, through the NMOS) is untouched. At tt,
schematic, the fall's dip on VTGT went from 383 to 64 mV and its charge from
66 to 41 fC each way; the rise is unchanged (8.4 mV, 24 fC); the offset
moved from 1.63 to 1.52 mV (the schematic runs of these sizes had the
PMOS as one 0.42/20 device, before it was split for the layout). The price is a short crowbar through the tail
while STBB crosses: the strobe's supply charge over a frame went from
0.00035 to 0.00039 uA. Scratch runs at tt (one strobe, 5 ns steps) on the
way there:

| strobe inverter PMOS | drain switches XMR3/4 | VTGT dip at the fall | charge each way |
|---|---|---|---|
| 0.84/0.3 (before) | 0.42/0.15 | 383 mV | 66 fC |
| 0.42/2 | 0.42/0.15 | 339 mV | 66 fC |
| 0.42/6 | 0.42/0.15 | 228 mV | 63 fC |
| 0.42/20 | 0.42/0.15 | 113 mV | 54 fC |
| 0.84/0.3 | 0.42/4 | 149 mV | 45 fC |
| 0.42/2.5 | 0.42/2.5 | 122 mV | 46 fC |
| 0.42/6 | 0.42/1 | 129 mV | 51 fC |
| 0.42/6 | 0.42/2 | 102 mV | 43 fC |
| 0.42/10 | 0.42/1 | 104 mV | 46 fC |
| 0.42/10 | 0.42/2 | 79 mV | 41 fC |
| 0.42/6 | 0.42/4 | 80 mV | 39 fC |
| 0.42/6 | 0.42/8 | 56 mV | 36 fC |
| 0.42/20 (tried) | 0.42/1 (tried) | 63 mV | 41 fC |

The 0.42/8 drain switches, best on the schematic, were dropped: at the
decision edge their 3.4 um2 gates pushed XS and XR to -0.5 V (extracted,
tt; -0.7 V on the schematic) and the first phase started later; 0.42/1
switches carry an eighth of that gate. The extraction with them gave
18.1 mV at tt, but most of that came from the routing (below), and they
were not retried with the final routing. A 0.42/20 PMOS in one strip broke
the n-well tap distance (Magic's LU.3), hence the two pieces.

| figure (comparator bench, before / after) | tt | slow_cold | fast_hot |
|---|---|---|---|
| kick_vtgt_fall_mv, schematic, old sizes | 382.6 | 251.2 | 505.1 |
| kick_vtgt_fall_mv, schematic, switches 0.42/8 and PMOS 0.42/6 | 56.0 | 31.5 | 85.2 |
| q_vtgt_fall_out_fc, schematic, old sizes | 66.1 | 45.2 | 87.3 |
| q_vtgt_fall_out_fc, schematic, switches 0.42/8 and PMOS 0.42/6 | 36.2 | 26.6 | 46.5 |
| offset_mv, schematic, old sizes | 1.63 | 0.44 | 4.09 |
| offset_mv, schematic, switches 0.42/8 and PMOS 0.42/6 | 1.05 | 0.28 | 2.99 |
| kick_vtgt_fall_mv, schematic, soft-fall sizes (PMOS as one piece) | 64.5 | | |
| kick_vtgt_fall_mv, extracted, soft-fall sizes | 21.5 | 15.5 | 32.7 |
| q_vtgt_fall_out_fc, extracted, soft-fall sizes | 31.9 | 23.5 | 40.4 |
| offset_mv, extracted, soft-fall sizes | 2.52 | 1.30 | 4.48 |

Runs: `signoff sim CONFIG comparator --corner C` on the
work committed as fd49158 (extraction of the drawn strongarm,
schematic integrator); the schematic rows the same with `--schematic` and a
scratch copy of the netlist.

**Taken back.** The comparator bench passed with the soft fall at every
corner, but the whole channel did not: in `signoff sim signoff/channel.toml
channel --corner tt --at ped_na=50` (the work committed as fd49158, every
cell drawn) CMP read 0 at V(INT) = 1.018 and 1.111 V and the search ended on
code 141 with 142 mV of error; at slow_cold, 55 nA, 138 mV; at tt, 45 nA,
267 mV. The same run with the earlier netlist as the strongarm's schematic
decided right (code 144 after five frames, as the search should), and with
the soft-fall netlist as its schematic read CMP = 1 at V(INT) = 0.07 V in
every frame. The cause was not established; the channel drives STB through
the logic's kit cells and the bench through one buf_1, and a slow STBB rise
leaves the latch powered while its outputs are pulled down. The strobe
inverter is back at 0.84/0.3 and the drain switches at 0.42/0.15, so VTGT
takes the fall's kick as before (the datasheet gives its charge per strobe
and the DI gate's capacitance, from which a row's VTGT driver is sized).

**Mismatch on the extraction.** 10 samples, seed 1 (the same draws at both
corners), every sample's four sign checks and hold checks right:

| figure | tt | slow_cold | run |
|---|---|---|---|
| offset at INT, mean of the samples (mV) | 1.35 | 0.42 | `signoff sim CONFIG comparator -j 1 --corner C --samples 10 --seed 1` |
| offset at INT, sigma (mV) | 3.00 | 2.76 | same |
| largest offset magnitude of the samples (mV) | 6.56 | 5.75 | same |

Ten samples give sigma within about +-25%; the schematic's 40-sample
figures above (2.67 and 2.36 mV) stand for the fuller draw.

**Far below the window.** With INT far below the window the signal follower
is cut off and VOS sits at 0 V; the strobe then lifts it to ~0.25 V against
VOR's ~0.52 V before the latch resolves, so the sign holds.

**Layout.** 40.4 x 54.1 um (2186 um2). VOS and VOR enter at the bottom
edge; STB and CMP leave at the top, on the far side.
- The input pair as a two-strip common-centroid quad: left strip A B from
  the bottom (regions XS | T | XR), right strip B A (XR | T | XS), so the two
  sides share one centroid in x and y. Each side's drain is two end regions
  alike: a single strip A B B A gives XS two end regions and XR one shared
  middle region, twice the junction (extracted 10.8 against 5.4 um2).
  Dummy strips (13.5/2.2 on VDD) above and below each strip, one LVT mark
  and one implant over all. The gates are contacted in the 2.6 um gap between
  the strips, where VOS and VOR run down in met2.
- n-well A also holds the latch PMOS row, mirrored about the quad's centre
  line (dummy, XM3, tail, XM4, dummy), hanging from its VDD rail; the tail
  stands 2 um from each latch device.
- The latch NMOS and the four reset switches in one row, mirrored (dummy,
  XM5, XMR1, XMR3 | XMR4, XMR2, XM6, dummy), on a VSS rail.
- The logic: NMOS and PMOS rows facing one channel, one column a gate, the OS
  path on the left, the OR path on the right drawn mirrored, the strobe
  inverter between (its PMOS pieces flanking its NMOS).
- Each row faces a routing channel of met2 tracks. OS and XS leave to met3
  trunks on the left, OR and XR to mirrored trunks on the right, each latch
  node's trunk beside a supply trunk. STBB runs on each channel's top track
  over a VSS shield, to trunks on both sides.

**Why the routing is mirrored to a fraction of a fF.** The comparator bench
feeds INT through 1 kohm and VTGT through 10 kohm, and the first phase lasts
~20-30 ns, so anything that slows the decision or tilts the latch shows at
INT. On the schematic, 1 fF from OR to STBB moved the offset by +17 mV,
1 fF from OS to VSS by -3.4 mV, 1 fF from XS to VSS by -5.9 mV (tt), and a
symmetric 15 fF on XS and XR, 22 fF on OS and OR and 9 fF on T by -0.5 mV
only. The first drawn cut, with the tracks packed left-edge first, read
CMP = 0 at +25 mV and its offset stopped at the bisection's +50 mV limit
(extracted, tt): STBB ran beside OR (5.3 fF against 1.8 fF on OS). With
STBB on a top track over a VSS shield it gave 40.7 mV; with the trunks,
the quad's straps and the logic mirrored, 18.1 mV (19.6 mV with today's
reset sizes). Re-simulating that extracted netlist with parts of its
capacitors removed located the rest: the devices alone 1.4 mV, the
capacitors among XS, XR, T, OS, OR and the supplies alone 29.8 mV, the
others alone 3.0 mV, all but those on VOS and VOR 21.1 mV. The order of the
tracks let OS's stubs cross XS, XR and T where OR's did not, and put OS
beside XS where OR was beside a shield. With the track
orders fixed for mirror-image surroundings (channel over the quad from the
bottom: VDD, XS, T, XR, shield, OS, OR, shield, STBB; channel over the latch
NMOS: shield, XS and XR on one track, shield, OS, OR, shield, STBB), the
extraction gives XS 14.58 fF against XR 14.67 fF and OS 18.73 fF against OR
18.64 fF, and 2.52 mV at tt.

**The comparator bench.** The integrator block gives the followers (its reset
switch held off) and the strongarm compares their outputs. INT is driven
through 1 kohm; the target comes from 1.0 V through 10 kohm; STB comes from a
kit buf_1 driven by a pulse source with 5 ns edges through 1 kohm; CMP loads
a kit buf_1. Clock 16 kHz (P = 62.5 us, the channel's); each case has two
settle cycles, the strobe cycle and the decide cycle, and CMP is read at the
end of the decide cycle. Cases in turn, so that CMP must flip each time:
+25 mV (1), -25 mV (0), INT at 1.9 V (1), INT at 0.1 V (0). The step is
25 mV, over 6 sigma of the offset's spread at INT in mismatch samples (sigma
<= 4 mV, review F2), so that a sample's sign checks test the comparator's
function, not its offset; each sample's own offset is printed beside them.
offset_mv is the INT - VTGT step at which CMP flips, by bisection over
+-50 mV (14 halvings, 6 uV), each run one strobe after a -50 mV strobe;
offset_abs_mv is its magnitude, which the row comparator_offset_extracted
holds to 15 mV. kick_* are taken at the first strobe of the sign run (INT
25 mV above VTGT): the largest excursion of VTGT and of VOS from their level
just before STB rises, over the strobe cycle (rise) and the decide cycle
(fall), and how long after the edge it stays above a tenth of its peak. VTGT
there has its 10 kohm source alone (no DI gate, whose capacitance in the
channel shunts it): the worst case for the target. q_vtgt_* are the charges
through the target's 10 kohm in the first 1 us after each edge, out of the
source (_out) and back into it (_in). cmp_dyn_ua is the supply charge of one
strobe spread over a 2.1875 ms frame. The estimated wire loads are gone from
the bench: every block is drawn.

## bias

The bias block turns the mirror array's aux leg (~10 nA sunk from IAUX) into
the two currents that the front end's diodes need: ~0.25 uA into IBSF (the
integrator's follower-bias diode) and ~0.25 uA into IBOTA (the reset OTA's
diode). It is a plain PMOS mirror with no cascode.

**One unit for every device.** Every device is the same pfet_01v8 unit,
W = 2 um, L = 3 um (card bin L 2-4 um, W 1-3 um: all sixteen in one bin, so
that the ratio does not straddle two fits). The diode is 6 units in series
(W/L 2/18), each output 5 units in parallel (W/L 10/3). That is a ratio of
30 on paper and ~24 on the card, since a series stack in weak inversion
carries ~20% more than 1/N (design review R11); 5 units in series gave only
20.

**Headroom.** The outputs sit at VDD - V_GS of an NMOS diode: V_SD 1.07 V at
slow_cold to 1.53 V at fast_hot, against the diode's 0.89-1.04 V, so each
output stays saturated and the ratio holds at 23.9-24.2 over the corners. No
cascode is needed.

**Current.** Its own supply current is the diode's 10 nA; the 0.5 uA of its
two outputs is counted with their consumers.

**Layout.** One row of the sixteen units between two shorted dummies (all
terminals on VDD, dropped by LVS), on one VDD n+ tap rail in one n-well,
under a routing channel (met2 tracks, one a net):

    dum F O D1 O F D2 F D3 D4 O D5 O F D6 O F dum

(F: IBSF, O: IBOTA, D1-D6 the diode's chain from VDD to IAUX). The diode's
units sit symmetric about the row's centre, and the outputs interleave round
them (centroids 7.4 and 7.6 units from the left end against the row's 7.5),
so that a gradient along the row moves both outputs alike. A unit with a
terminal on VDD reaches the rail in li; a chain unit's lower node goes round
its side in met1. The port VSS is a p+ tap outside the well, labelled: the
block has no device on VSS, and the port keeps the channel's pin order.
61.0 x 9.1 um (555 um2).

| figure | value | run |
|---|---|---|
| size | 61.03 x 9.10 um, 555 um2 | `make layout` |
| DRC (KLayout, Magic), LVS | clean, matched | `signoff run signoff/front_end.toml --only drc,lvs` |
| mirror ratio over corners | 23.9-24.2 | schematic, from the block's earlier header (run not named there) |

## The model

`model/` is the channel's error model in Python: the integrating node over
one frame, the search of the logic, and the error after trim, from one
sample's block figures at a corner.

**The node.** Over one frame INT starts at V_rst when the reset switch opens
and integrates for T = 32 clock cycles (2.000 ms) until the strobe:

    C(V) dV/dt = I_det(V) - I_skim(code, half, V) - I_int(V),   V(0) = V_rst

I_det is the detector current out of the direct-injection input, I_skim the
skim into the sink's output top, I_int what the integrator takes (the reset
switch's leakage, the follower's gate), C(V) the whole node's small-signal
capacitance (dQ = C(V) dV, so the equation holds with C varying along V).
The comparator decides CMP = 1 when V_end > V_target + offset (the offset
referred to INT, followers included). The search starts at code 128 with the
half-LSB leg off, tries bits 7 to 0 MSB first and keeps a trial bit on
CMP = 1 (the node ended above the target: too little skim). The run frame
applies the kept code with the half-LSB leg on, and the error after trim is
|V_end(code, half on) - V_target| (`model/channel.py`).

**The skim at any code and V(INT)** (`model/blocks.py`), from the legs at
1.0 V and the sweeps of codes 0 and 255 across the window:

    I_skim(code, h, V) = L(code, h) + dI_0(V) + (dI_255(V) - dI_0(V)) f(code)
    L(16u + sum b_k 2^k, h) = I(16u) + sum_k b_k (I(128 + 2^k) - I(128)) + h (I(128, half on) - I(128))
    dI_c(V) = I_sw(c, V) - I_sw(c, 1.0),   f(code) = (L(code, 0) - L(0, 0)) / (L(255, 0) - L(0, 0))

that is, the dependence on V(INT) (the output top's and the legs' output
resistance) taken between its two ends in proportion to the switched
current. Outside the window (0.6 to 1.4 V) the currents are held at its
ends' values: a frame that ends out there is far from the target and only
its decision is used.

**One sample's figures** come from one deck with every block
(`benches/mc_blocks.sp`), so that the sample is one mismatch draw. Its log
carries: `fig NAME VALUE` (vrst_v, vdet_v, vint_rst_v, offset_mv), `strobe
MID CMP` (the offset bisection's strobes), `leg CODE HALF ISKIM` (the skim at
INT = 1.0 V), `sw CODE V ISKIM IDET IINT` (codes 0 and 255 at 0.6, 1.0 and
1.4 V) and `cac V C` (the node's capacitance). Anything missing, garbled or
implausible stops the model.

**mc_trim** (row mismatch_yield): for each sample, a pedestal uniform over
50 nA +-10% from a generator seeded by the sample's seed alone (the same
pedestal at every corner; 50 nA in a nominal run), the sample's block deck,
then the search and the run frame on the model. It prints within (1 when the
error after trim is at most 100 mV), error_mv, the final code and the
sample's block figures. `model/mc_summary.py DIR` summarises a run.

**agree** (row model_agreement): at one corner, the nominal block figures at
50 nA, the model's trimmed code, then eight frames on transistors
(`benches/agree.sp`, codes trimmed-4 to trimmed+3 with the half-LSB leg on,
stepped at each frame's reset through the kit cells) against the model's end
voltage for each frame under the frame's own conditions: the same code and
half-LSB state, the same pedestal, V_rst read from the run just before the
switch opens and the run's own integration time. One code moves the end by
40 to 56 mV over the corners, less than 62.5 pA x T / C, since the DI's output
conductance (~0.23 nA/V at tt) takes part of it back as the node moves, so
every frame's end stays inside the window. It prints max_diff_mv (the largest
|V_end transistor - V_end model|), worst_code, max_diff_own_mv (the model
alone with the block deck's own V_rst and 32 cycles, for information),
code_trim and each frame's code and end voltages.
