* integrator: C_int, the reset switch and the matched source followers to the comparator
.subckt integrator INT VOS VTGT VOR VRST RSTB IBSF VDD VSS

* C_int, 2 pF: two plates side by side, top plates (first terminal) on INT
XC1 INT VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 2 fF/um2 x (w + 0.15)(l + 0.15) = 1.000 pF
XC2 INT VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ the second 1.000 pF, one met3 (VSS) sheet under both

* reset
XMR INT RSTB VRST VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.168 ad=0.168 ps=1.64 pd=1.64 $ minimum: 0.10-0.17 mV of injection as it opens

* followers: D A A B B B B A A D in one strip (D dummies on VDD, not listed)
XMFS1 VDD INT VOS VSS sky130_fd_pr__nfet_01v8_lvt L=2.4 W=6 as=1.2 ad=1.2 ps=6.4 pd=6.4 $ signal: 4 x 6/2.4 = W/L 10, weak inversion, VOS = INT - 0.48 V at ss 0 C
XMFS2 VDD INT VOS VSS sky130_fd_pr__nfet_01v8_lvt L=2.4 W=6 as=1.2 ad=1.2 ps=6.4 pd=6.4 $ 58 um2 a follower: 0.72 mV of Vth sigma, 1.0 mV for the pair
XMFS3 VDD INT VOS VSS sky130_fd_pr__nfet_01v8_lvt L=2.4 W=6 as=1.2 ad=1.2 ps=6.4 pd=6.4 $ W = 6 um: the 5-7 um bin, 1.5 mV below the 24 um bin's level, alike for both
XMFS4 VDD INT VOS VSS sky130_fd_pr__nfet_01v8_lvt L=2.4 W=6 as=1.2 ad=1.2 ps=6.4 pd=6.4 $ L inside the 2-4 um bin
XMFR1 VDD VTGT VOR VSS sky130_fd_pr__nfet_01v8_lvt L=2.4 W=6 as=1.2 ad=1.2 ps=6.4 pd=6.4 $ replica: the signal follower's twin, interleaved with it
XMFR2 VDD VTGT VOR VSS sky130_fd_pr__nfet_01v8_lvt L=2.4 W=6 as=1.2 ad=1.2 ps=6.4 pd=6.4 $ same tail, same load (the comparator's pair)
XMFR3 VDD VTGT VOR VSS sky130_fd_pr__nfet_01v8_lvt L=2.4 W=6 as=1.2 ad=1.2 ps=6.4 pd=6.4 $ as XMFR1
XMFR4 VDD VTGT VOR VSS sky130_fd_pr__nfet_01v8_lvt L=2.4 W=6 as=1.2 ad=1.2 ps=6.4 pd=6.4 $ as XMFR1

* tails and their diode: D C A B B A C D in one row (D dummies on VSS, not listed)
XMTS1 VOS IBSF VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=1.25 as=0.5 ad=0.5 ps=3.3 pd=3.3 $ signal tail: 2 x 1.25/10, 1:1 with the diode, 0.25 uA
XMTS2 VOS IBSF VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=1.25 as=0.5 ad=0.5 ps=3.3 pd=3.3 $ ~90% of its current at V_DS = 0.1 V; L inside the 8-20 um bin
XMTR1 VOR IBSF VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=1.25 as=0.5 ad=0.5 ps=3.3 pd=3.3 $ replica tail: 25 um2, Vth sigma 0.78 mV with the 1.25 um width factor: ~0.8 mV at VOS - VOR
XMTR2 VOR IBSF VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=1.25 as=0.5 ad=0.5 ps=3.3 pd=3.3 $ as XMTR1
XMD1 IBSF IBSF VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=1.25 as=0.5 ad=0.5 ps=3.3 pd=3.3 $ diode for the bias block's 0.25 uA (~0.62 V at tt)
XMD2 IBSF IBSF VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=1.25 as=0.5 ad=0.5 ps=3.3 pd=3.3 $ as XMD1

.ends integrator
