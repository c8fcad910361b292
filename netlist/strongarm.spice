* strongarm: PMOS-input StrongARM comparator with a NOR SR latch
.subckt strongarm VOS VOR STB CMP VDD VSS
* strobe inverter: STBB drives the tail and the reset switches
XMI1 STBB STB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
XMI2 STBB STB VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for a balanced edge; L 0.3: under 1 pA off at ff, 70 C (20 nA at 0.15)
* clocked tail
XMT T STBB VDD VDD sky130_fd_pr__pfet_01v8 L=2.5 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long: T rises over ns, a softer kick on the followers
* input pair: common-centroid quad, strips A B and B A, two fingers a side (bin L 2-4, W 7-100)
XM1a XS VOS T VDD sky130_fd_pr__pfet_01v8_lvt L=2.2 W=13.5 as=3.92 ad=3.92 ps=27.58 pd=27.58 $ signal side (A): 2 x 29.7 um2 for 1.4 mV of Vth sigma
XM2a XR VOR T VDD sky130_fd_pr__pfet_01v8_lvt L=2.2 W=13.5 as=3.92 ad=3.92 ps=27.58 pd=27.58 $ replica side (B), matched
XM2b XR VOR T VDD sky130_fd_pr__pfet_01v8_lvt L=2.2 W=13.5 as=3.92 ad=3.92 ps=27.58 pd=27.58 $ replica side (B), matched
XM1b XS VOS T VDD sky130_fd_pr__pfet_01v8_lvt L=2.2 W=13.5 as=3.92 ad=3.92 ps=27.58 pd=27.58 $ signal side (A), matched
* cross-coupled latch, mirrored
XM3 OS OR XS VDD sky130_fd_pr__pfet_01v8 L=0.6 W=3.2 as=0.928 ad=0.928 ps=6.98 pd=6.98 $ 1.9 um2, 4.2 mV sigma (1.2/0.15 gave 14 mV)
XM4 OR OS XR VDD sky130_fd_pr__pfet_01v8 L=0.6 W=3.2 as=0.928 ad=0.928 ps=6.98 pd=6.98 $ matched to XM3
XM5 OS OR VSS VSS sky130_fd_pr__nfet_01v8 L=0.6 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 0.9 um2, 4.0 mV sigma (0.84/0.15 gave 12 mV)
XM6 OR OS VSS VSS sky130_fd_pr__nfet_01v8 L=0.6 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ matched to XM5
* reset switches (STB low)
XMR1 OS STBB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: ns to reset ~10 fF
XMR2 OR STBB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
XMR3 XS STBB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: no memory on the pair's drains
XMR4 XR STBB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to XMR3
* buffers: two inverters on each latch output
XMC1 OSN OS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: the only load on OS, whatever the SR latch holds
XMC2 OSN OS VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for a balanced edge
XMC3 OSP OSN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
XMC4 OSP OSN VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x
XMD1 ORN OR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: the only load on OR
XMD2 ORN OR VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for a balanced edge
XMD3 ORP ORN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
XMD4 ORP ORN VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x
* NOR SR latch: Q = NOR(OSP, QB), QB = NOR(ORP, Q)
XMA1 NA OSP VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series PMOS 2x for the stack
XMA2 Q QB NA VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series PMOS
XMA3 Q OSP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: OSP high clears Q
XMA4 Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
XMB1 NB ORP VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series PMOS 2x for the stack
XMB2 QB Q NB VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series PMOS
XMB3 QB ORP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: ORP high (VOS > VOR) sets Q
XMB4 QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
* output inverter CMP = not QB, and its matched dummy on Q
XMO1 CMP QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives a kit input and 10 fF of wire
XMO2 CMP QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1.2 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ drives a kit input and 10 fF of wire
XMO3 QD Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ dummy load: keeps the SR latch balanced
XMO4 QD Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1.2 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ dummy load: same as the output inverter
.ends strongarm
