* bias: PMOS mirror from the aux leg's 10 nA to the followers' and the OTA's 0.25 uA
.subckt bias IAUX IBSF IBOTA VDD VSS
* diode: 6 units in series, gates on IAUX
XMD1 ND1 IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit W/L 2/3 (bin L 2-4, W 1-3); the diode is W/L 2/18
XMD2 ND2 IAUX ND1 VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit, series: 6 (not 5) for ~24x on the card
XMD3 ND3 IAUX ND2 VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit, series
XMD4 ND4 IAUX ND3 VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit, series
XMD5 ND5 IAUX ND4 VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit, series
XMD6 IAUX IAUX ND5 VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit, series; drain on IAUX closes the diode
* IBSF: 5 units in parallel
XMF1 IBSF IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit: 5 in parallel, W/L 10/3, 30x on paper
XMF2 IBSF IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit
XMF3 IBSF IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit
XMF4 IBSF IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit
XMF5 IBSF IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit
* IBOTA: 5 units in parallel
XMO1 IBOTA IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit: 5 in parallel, as IBSF
XMO2 IBOTA IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit
XMO3 IBOTA IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit
XMO4 IBOTA IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit
XMO5 IBOTA IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit
.ends bias
