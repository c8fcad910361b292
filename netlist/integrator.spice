* integrator: the integrating node, its reset switch and the two followers.
* C_int 2 pF cap_mim_m3_1 from INT to VSS (top plate c0 on INT), as two 1 pF
* plates: C = 2 fF/um2 x (w + 0.15)(l + 0.15) = 2 fF x 22.36^2 = 1.000 pF.
* Reset: a minimum pfet_01v8 from VRST (1.40 V) to INT, gate RSTB (low =
* reset; RSTB from a kit inverter, full swing), n-well on VDD. Minimum size
* keeps its channel charge (~0.3 fF x 0.5 V) and gate overlap small: the
* step on INT as it opens is 0.10-0.17 mV over corners. Off, it leaks ~1 fA
* with INT in the 0.6-1.4 V window (0.6 pA at INT = 0, ss 0 C); with INT above
* VDD in a search frame, INT becomes its source and it leaks INT towards
* VRST: 93 pA at 1.87 V, 0.7 nA at 1.95 V (VDD 1.62 V, 0 C), where INT is far
* above the target and the sign of the decision is not at stake.
* Followers: nfet_01v8_lvt on INT (-> VOS) and a matched replica on VTGT
* (-> VOR), same size, same 0.25 uA tail, same load (the comparator's pair).
* W/L = 24/2.4 puts them in weak inversion: VOS = INT - 0.48 V at ss 0 C
* (comparator bench at the two ss, 0 C crossings), so VOS >= 0.17 V at
* INT = 0.65 V; 58 um2 each, sigma(Vth) 0.72 mV, 1.0 mV for the pair
* (12/1.2 gave 2 mV of the comparator's offset budget at INT, review F2);
* L inside the 2-4 um bin.
* Tails: nfet_01v8 2.5/10 mirrors of the diode fed with ~0.25 uA at IBSF by
* the bias block (~0.62 V at tt); they keep ~90% of their current at
* V_DS = 0.1 V; 25 um2 each, sigma(Vth) 0.7 mV, ~0.7 mV of follower offset;
* L inside the 8-20 um bin.
.subckt integrator INT VOS VTGT VOR VRST RSTB IBSF VDD VSS
XC1 INT VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ C_int, 1 of 2: 1.000 pF
XC2 INT VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ C_int, 2 of 2: 1.000 pF
XMR INT RSTB VRST VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ reset switch: minimum, for ~0.2 mV injection
XMFS VDD INT VOS VSS sky130_fd_pr__nfet_01v8_lvt L=2.4 W=24 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ signal follower: weak inversion, W/L 10, 58 um2 for 0.7 mV
XMFR VDD VTGT VOR VSS sky130_fd_pr__nfet_01v8_lvt L=2.4 W=24 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ replica follower: same as the signal one
XMTS VOS IBSF VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ signal tail: 1:1 with the diode, 0.25 uA
XMTR VOR IBSF VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ replica tail: same
XMD IBSF IBSF VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ diode for the bias block's 0.25 uA
.ends integrator
