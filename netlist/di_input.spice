* di_input: PMOS direct-injection input, eight 25/5 fingers in DET's own n-well
.subckt di_input DET INT VTGT
XM1 INT VTGT DET DET sky130_fd_pr__pfet_01v8 L=5 W=25 as=10 ad=5 ps=50.8 pd=25.4 $ W/L 40 in all: V_SG < 0.9 V at ss 0 C; an end finger, whole source strip
XM2 INT VTGT DET DET sky130_fd_pr__pfet_01v8 L=5 W=25 as=5 ad=5 ps=25.4 pd=25.4 $ 1000 um2 of gate in all: small flicker, which R_bol degenerates ~14x
XM3 INT VTGT DET DET sky130_fd_pr__pfet_01v8 L=5 W=25 as=5 ad=5 ps=25.4 pd=25.4 $ L = 5 um inside the 4-8 um bin, W = 25 um inside the > 7 um bin
XM4 INT VTGT DET DET sky130_fd_pr__pfet_01v8 L=5 W=25 as=5 ad=5 ps=25.4 pd=25.4 $ 25 um fingers: the block fits a 34 um column pitch
XM5 INT VTGT DET DET sky130_fd_pr__pfet_01v8 L=5 W=25 as=5 ad=5 ps=25.4 pd=25.4 $ drain strips shared in pairs: 40 um2 of junction on INT
XM6 INT VTGT DET DET sky130_fd_pr__pfet_01v8 L=5 W=25 as=5 ad=5 ps=25.4 pd=25.4 $ repeated, no m=: each finger draws its own mismatch
XM7 INT VTGT DET DET sky130_fd_pr__pfet_01v8 L=5 W=25 as=5 ad=5 ps=25.4 pd=25.4 $ as XM2
XM8 INT VTGT DET DET sky130_fd_pr__pfet_01v8 L=5 W=25 as=10 ad=5 ps=50.8 pd=25.4 $ the other end finger
.ends di_input
