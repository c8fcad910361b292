* skim_sink: top halves of the subthreshold self-biased cascodes (SBC), the
* buffered gate line and the start-up.
*
* The bottoms (mirror_array) and the three tops share the gate line VG. Each
* top is >= 100 x the W/L of the bottoms it serves, so its source sits at
* U_T ln(1 + alpha) ~ 0.12-0.15 V and the bottoms, in weak inversion, carry
* their full current with that V_DS, while the top's gain (1 + alpha)
* multiplies the output resistance.
*   output     drain INT,  source SUMX: 42..58 units (W/L 1.05..1.45)
*   dump       drain VDD,  source DUMPX: 0..16 units (W/L <= 0.4)
*   reference  drain IREF, source REFX:  50 units (W/L 1.25)
* IREF is the reference node D: the bench's 50 nA flows into it, through the
* reference top and the 50 reference units to VSS. A native NMOS follower
* (gate D, source VG) drives the ~35 pF of unit gates (~100 pF when VG is
* high), so the gate line is a follower's output, not a node charged by
* 50 nA. D = VG + V_GS(native): 0.34 V (fast_hot) to 0.61 V (slow_cold),
* and 0.62 V at ss, 0 C with res and cap low (a crossing), so the bench's
* 1 Gohm takes <= 1.24% of IREF; the plan's D <= 0.7 V holds (review F7).
*
* The loop (D -> follower -> VG -> reference leg -> D) has its dominant pole
* at D. Its other poles are the units' own: a unit is three 19 um pieces in
* series at 1 nA, and its current lags its gate by ~20 deg at 10 kHz and
* ~45 deg at 25 kHz (the chain's inner nodes). With C_D = 12.9 pF the loop
* crosses at ~10 kHz with >= 60 deg of margin at every corner, with or
* without the bench's 2 pF (4.2 pF: 26 deg without it). So the small-signal
* time constant is ~16 us, not the plan's 3 us.
*
* Start-up: at power-on VG = 0 and D would charge at IREF / C_D. A replica
* on VG (XSR) senses the reference leg's current against a pull-up chain
* (XSP1-4) whose gate is D: while the replica carries less than the pull-up,
* node SU rises and the injector XSI lifts D. Once the leg conducts (the
* replica is the units' long-channel card, W/L 7 x the leg's, so this tracks
* the leg's current over corners, not a fixed VG), the replica holds SU near
* VSS and the injector is off (V_GS < 0). With D at its level the pull-up is
* weaker (V_SG = VDD - D): that is the start-up's idle current, 34 nA at tt,
* 1.5 nA at slow_cold, 133 nA at fast_hot. A gate line precharged high
* empties through the clamp XCL into D (the leg sinks it) instead of through
* the follower's tail alone. A brown-out with D held leaves the pull-up off
* (VDD - D < |V_TP|) and the replica on: no kick.

.subckt skim_sink INT SUMX DUMPX REFX IREF VG VDD VSS

* --- SBC tops: nfet_01v8, L = 2 um (review R4: the long bin's DIBL), W in fingers
XTO INT  VG SUMX  VSS sky130_fd_pr__nfet_01v8 W=300 L=2 nf=10 ad=43.5 as=52.2 pd=303 ps=363.6 $ output top: W/L 150 = 103..143 x its 42..58 units; drain on INT
XTD VDD  VG DUMPX VSS sky130_fd_pr__nfet_01v8 W=80 L=2 nf=4 ad=11.6 as=17.4 pd=81.2 ps=121.7 $ dump top: W/L 40 = 100 x its 16 units at most
XTR IREF VG REFX  VSS sky130_fd_pr__nfet_01v8 W=300 L=2 nf=10 ad=43.5 as=52.2 pd=303 ps=363.6 $ reference top: as the output top, so REFX = SUMX at code 128

* --- gate-line follower and the loop's compensation
XF  VDD IREF VG VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 as=1.45 ad=1.45 ps=10.6 pd=10.6 $ native: V_GS ~ -0.08..0.09 V at 1.5 uA, so D = VG + that
XRT VG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=305 $ follower tail ~305 kohm: VG / R ~ 1.5 uA at tt; 1.0 uA (the budget) leaves 1.5 us of the 100 us start-up row at fast_hot
XCD IREF VSS sky130_fd_pr__cap_mim_m3_1 W=80 L=80 $ C_D 12.9 pF: dominant pole, loop UGF ~10 kHz below the units' channel delay: PM >= 60 deg, bench 2 pF or not
XCL VG VG IREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clamp VG <= D + V_TN: a precharged gate line empties into D

* --- start-up
XSP1 SP1 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=0.55 L=20 as=0.16 ad=0.16 ps=1.68 pd=1.68 $ pull-up, gate on D: strong while D is low, weak at D's level
XSP2 SP2 IREF SP1 VDD sky130_fd_pr__pfet_01v8 W=0.55 L=20 as=0.16 ad=0.16 ps=1.68 pd=1.68 $ chain of four: L = 80 um in all for a small idle current
XSP3 SP3 IREF SP2 VDD sky130_fd_pr__pfet_01v8 W=0.55 L=20 as=0.16 ad=0.16 ps=1.68 pd=1.68 $ (W = 0.42 at L = 20 stops ngspice at ss: PCLM < 0)
XSP4 SU  IREF SP3 VDD sky130_fd_pr__pfet_01v8 W=0.55 L=20 as=0.16 ad=0.16 ps=1.68 pd=1.68 $ last piece of the pull-up
XSR  SU  VG   VSS VSS sky130_fd_pr__nfet_01v8 W=70 L=8 as=20.3 ad=20.3 ps=140.6 pd=140.6 $ replica: W/L 8.75 = 7 x the reference leg's, the units' long-L card
XSI  VDD SU IREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ injector: lifts D while SU is high (a few uA: D up in ~2 us)

.ends skim_sink
