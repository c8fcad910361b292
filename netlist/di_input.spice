* di_input: PMOS direct-injection input of the bolometer current.
* Source and its own n-well on DET (no body effect), gate on the bench's quiet
* 1.0 V target VTGT, drain on the integrating node INT. pfet_01v8 (not LVT):
* its ~1 V threshold puts DET at V_TGT + V_SG = 1.69-1.87 V for 45-55 nA
* (V_SG 0.69 at ff 70 C to 0.87 at ss 0 C; plan 0.55-0.95 V), so V_SD >= 0.28 V
* at INT = 1.4 V and <= 1.82 V with INT pinned at 0.05 V.
* Sizing: W/L = 40 brings V_SG at ss 0 C below 0.9 V (W/L = 10 gave 0.94-0.95 V at 50-55 nA);
* 4 x 50/5 um = 1000 um2 of gate keeps its flicker small, and R_bol (10 Mohm,
* gm ~1.3 uS) degenerates what is left by ~14. L = 5 um sits inside the
* 4-8 um bin, W = 50 um inside the >7 um bin. Repeated instances, no m=.
.subckt di_input DET INT VTGT
XM1 INT VTGT DET DET sky130_fd_pr__pfet_01v8 L=5 W=50 as=14.5 ad=14.5 ps=100.58 pd=100.58 $ 1 of 4: W/L 40 total, 1000 um2
XM2 INT VTGT DET DET sky130_fd_pr__pfet_01v8 L=5 W=50 as=14.5 ad=14.5 ps=100.58 pd=100.58 $ 2 of 4
XM3 INT VTGT DET DET sky130_fd_pr__pfet_01v8 L=5 W=50 as=14.5 ad=14.5 ps=100.58 pd=100.58 $ 3 of 4
XM4 INT VTGT DET DET sky130_fd_pr__pfet_01v8 L=5 W=50 as=14.5 ad=14.5 ps=100.58 pd=100.58 $ 4 of 4
.ends di_input
