* skim_sink: the SBC tops, the buffered gate line and the start-up of the skimming sink
.subckt skim_sink INT SUMX DUMPX REFX IREF VG VDD VSS

* --- SBC tops: nfet_01v8, L = 2 um (review R4: the long bin's DIBL), W in fingers
XTO INT  VG SUMX  VSS sky130_fd_pr__nfet_01v8 W=300 L=2 nf=10 ad=43.5 as=52.2 pd=303 ps=363.6 $ output top: W/L 150 = 103..143 x its 42..58 units; drain on INT
XTD VDD  VG DUMPX VSS sky130_fd_pr__nfet_01v8 W=80 L=2 nf=4 ad=11.6 as=17.4 pd=81.2 ps=121.7 $ dump top: W/L 40 = 100 x its 16 units at most
XTR IREF VG REFX  VSS sky130_fd_pr__nfet_01v8 W=300 L=2 nf=10 ad=43.5 as=52.2 pd=303 ps=363.6 $ reference top: as the output top, so REFX = SUMX at code 128

* --- gate-line follower and the loop's compensation
XF  VDD IREF VG VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 as=1.45 ad=1.45 ps=10.6 pd=10.6 $ native: V_GS near 0 V, so D = VG + ~0.1 V and the 1 Gohm takes little of IREF
XRT VG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=203.34 $ follower tail ~203 kohm, 2.2 uA: a fast gate line (305 kohm left start-up at 84.5 us at fast_hot)
XCD IREF VSS sky130_fd_pr__cap_mim_m3_1 W=80 L=80 $ C_D 12.9 pF: dominant pole, UGF ~8 kHz under the units' channel delay (4.2 pF: 26 deg)
XCL VG VG IREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clamp VG <= D + V_TN: a precharged gate line empties into D

* --- start-up
XSP1 SP1 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=0.55 L=20 as=0.16 ad=0.16 ps=1.68 pd=1.68 $ pull-up, gate on D: strong while D is low, weak at D's level
XSP2 SP2 IREF SP1 VDD sky130_fd_pr__pfet_01v8 W=0.55 L=20 as=0.16 ad=0.16 ps=1.68 pd=1.68 $ chain of four: L = 80 um in all for a small idle current
XSP3 SP3 IREF SP2 VDD sky130_fd_pr__pfet_01v8 W=0.55 L=20 as=0.16 ad=0.16 ps=1.68 pd=1.68 $ (W = 0.42 at L = 20 stops ngspice at ss: PCLM < 0)
XSP4 SU  IREF SP3 VDD sky130_fd_pr__pfet_01v8 W=0.55 L=20 as=0.16 ad=0.16 ps=1.68 pd=1.68 $ last piece of the pull-up
XSR  SU  VG   VSS VSS sky130_fd_pr__nfet_01v8 W=70 L=8 as=20.3 ad=20.3 ps=140.6 pd=140.6 $ replica: W/L 8.75 = 7 x the reference leg's, the units' long-L card
XSI  VDD SU IREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ injector: lifts D while SU is high (a few uA: D up in ~2 us)

.ends skim_sink
