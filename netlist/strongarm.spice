* strongarm: dynamic comparator between the two followers, PMOS input.
* STB low (reset): the tail is off and four NMOS switches hold both latch
* outputs (OS, OR) and both pair drains (XS, XR) at VSS. STB high (one
* 62.5 us cycle): the clocked tail feeds the pair; the side whose gate is
* lower conducts more and its output wins high: OR high when VOS > VOR.
* The outputs reset low, so CMP comes from a NOR SR latch (a NAND latch
* would read 1 in every reset, review R1): OR high sets CMP = 1, OS high
* clears it, and with both low it holds through the decide cycle.
* OS and OR reach the latch through two inverters each; CMP leaves through
* an inverter, with a matched dummy on the other latch node.
* No static path: the tail is off in reset and the regenerated latch and the
* NOR gates are CMOS, so only leakage flows between strobes.
* Offset (review F2): mismatch samples of the first cut (pair 6/0.6, latch
* PMOS 1.2/0.15) gave sigma 8.8-10.7 mV at INT, the pair ~85% of the
* variance and the latch PMOS most of the rest; the sizes below are for
* sigma <= 4 mV at INT with the followers (the follower's gain, ~0.8 in weak
* inversion with its body on VSS, scales an offset at VOS by 1.25 at INT).
* Comparator bench, 40 samples, seed 1, schematic: sigma 2.67 mV at tt and
* 2.36 mV at slow_cold (first cut 8.84 and 8.95 mV in the same draws' runs).
* Input pair pfet_01v8_lvt: inputs at 0.45-1.05 V leave pfet_01v8 too little
* V_SG at 1.62 V; W/L 27/2.2 (59 um2: sigma(Vth) 1.42 mV each, 2.0 mV for
* the pair, ~2.5 mV at INT), wide for gm/I near weak inversion so that the
* latch's own offset is divided by the pair's gain; L and W inside the
* 2-4 um and > 7 um bins. Kickback: T sinks to ~0.5-0.7 V in reset and the
* pair's gate charge kicks both follower outputs at each edge; it is common
* mode, and the comparator bench prints it (kick_*; tt: VOS +0.29 V at the
* rise, back within 0.8 us as the follower's 0.25 uA tail takes it down
* (first cut 0.13 V, 70 ns); VTGT with its 10 kohm and wire alone 7 mV for
* 84 ns at the rise and 0.32 V for 12 ns at the fall, after the decision;
* in the channel, with the DI gate on VTGT too, the channel bench prints the
* run's largest dip as vtgt_dip_mv: 163 mV at slow_cold, 45 nA against 32 mV
* with the first cut, review F3). With INT far below the window the signal
* follower is cut off and VOS sits at 0 V; the strobe then lifts it to
* ~0.25 V against VOR's ~0.52 V before the latch resolves, so the sign holds.
* The tail is long (L 2.5 um) so that T rises over ns, not a fraction of one. Latch pair
* PMOS 3.2/0.6 and NMOS 1.5/0.6 (1.9 and 0.9 um2, sigma(Vth) 4.2 and 4.0 mV:
* 1.2/0.15 and 0.84/0.15 gave 14 and 12 mV); the rest at minimum length;
* the logic's PMOS at L = 0.3 um, since pfet_01v8 at 0.15 um leaks ~20 nA per
* off device at ff, 70 C (69 nA in all) and at 0.3 um under 1 pA; widths off
* the bin edges.
.subckt strongarm VOS VOR STB CMP VDD VSS
* strobe inverter: STBB drives the tail and the reset switches
XMI1 STBB STB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
XMI2 STBB STB VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for a balanced edge
* clocked tail
XMT T STBB VDD VDD sky130_fd_pr__pfet_01v8 L=2.5 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long: T rises over ns, a softer kick on the followers
* input pair (n-well on VDD)
XM1 XS VOS T VDD sky130_fd_pr__pfet_01v8_lvt L=2.2 W=27 as=7.83 ad=7.83 ps=54.58 pd=54.58 $ signal side: 59 um2 for 1.4 mV of Vth sigma
XM2 XR VOR T VDD sky130_fd_pr__pfet_01v8_lvt L=2.2 W=27 as=7.83 ad=7.83 ps=54.58 pd=54.58 $ replica side, matched
* cross-coupled latch
XM3 OS OR XS VDD sky130_fd_pr__pfet_01v8 L=0.6 W=3.2 as=0.928 ad=0.928 ps=6.98 pd=6.98 $ PMOS half of the latch: 1.9 um2, 4.2 mV sigma
XM4 OR OS XR VDD sky130_fd_pr__pfet_01v8 L=0.6 W=3.2 as=0.928 ad=0.928 ps=6.98 pd=6.98 $ PMOS half of the latch, matched
XM5 OS OR VSS VSS sky130_fd_pr__nfet_01v8 L=0.6 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ NMOS half of the latch: 0.9 um2, 4.0 mV sigma
XM6 OR OS VSS VSS sky130_fd_pr__nfet_01v8 L=0.6 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ NMOS half of the latch, matched
* reset switches (STB low)
XMR1 OS STBB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: ns to reset ~10 fF
XMR2 OR STBB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
XMR3 XS STBB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: no memory on the pair's drains
XMR4 XR STBB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
* buffers: two inverters on each latch output, so OS and OR see a small load
* that is the same whatever the SR latch holds
XMC1 OSN OS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: the only load on OS
XMC2 OSN OS VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for a balanced edge
XMC3 OSP OSN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
XMC4 OSP OSN VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x
XMD1 ORN OR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: the only load on OR
XMD2 ORN OR VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for a balanced edge
XMD3 ORP ORN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
XMD4 ORP ORN VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x
* NOR SR latch: Q = NOR(OSP, QB), QB = NOR(ORP, Q): ORP high (VOS > VOR)
* sets Q, OSP high clears it, both low (reset) holds
XMA1 NA OSP VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series PMOS 2x for the stack
XMA2 Q QB NA VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series PMOS
XMA3 Q OSP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
XMA4 Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
XMB1 NB ORP VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series PMOS 2x for the stack
XMB2 QB Q NB VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series PMOS
XMB3 QB ORP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
XMB4 QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
* output inverter: CMP = not QB drives the outside load; a matched dummy on
* Q keeps the SR latch balanced
XMO1 CMP QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives a kit input and 10 fF of wire
XMO2 CMP QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1.2 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ drives a kit input and 10 fF of wire
XMO3 QD Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ dummy: same as the output inverter
XMO4 QD Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1.2 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ dummy: same as the output inverter
.ends strongarm
