* bias: PMOS mirror from the mirror array's aux leg (~10 nA sunk from IAUX)
* up to IBSF (~0.25 uA into the integrator's follower-bias diode) and IBOTA
* (~0.25 uA into the reset OTA's diode). One unit device, pfet_01v8 W=2 L=3
* (bin L 2-4 um, W 1-3 um: every device in one bin): the diode is 6 units in
* series (W/L 2/18), each output 5 units in parallel (W/L 10/3). That is 30
* on paper and ~24 on the card, since a series stack in weak inversion
* carries ~20% more than 1/N (design review R11); 5 in series gave only 20.
* No cascode: the outputs sit at VDD - V_GS of an NMOS diode (V_SD 1.07 V at
* slow_cold to 1.53 V at fast_hot) against the diode's 0.89-1.04 V: each
* output stays saturated and the ratio holds at 23.9-24.2 over the corners.
* Its own supply current is the diode's 10 nA; the 0.5 uA of its two outputs
* is counted with their consumers.
.subckt bias IAUX IBSF IBOTA VDD VSS
* diode: 6 units in series, gates on IAUX (the long device of the ratio)
XMD1 ND1 IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMD2 ND2 IAUX ND1 VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMD3 ND3 IAUX ND2 VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMD4 ND4 IAUX ND3 VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMD5 ND5 IAUX ND4 VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMD6 IAUX IAUX ND5 VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* IBSF: 5 units in parallel, ~24 x the diode's W/L
XMF1 IBSF IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMF2 IBSF IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMF3 IBSF IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMF4 IBSF IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMF5 IBSF IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* IBOTA: 5 units in parallel, ~24 x the diode's W/L
XMO1 IBOTA IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO2 IBOTA IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO3 IBOTA IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO4 IBOTA IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO5 IBOTA IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends bias
