* reset_ref: Miller OTA in a loop of gain 1.4, VRST = 1.4 x VTGT = 1.40 V
* FBO (the divider's tap) and FBI (the amplifier's inverting input) are two
* ports: the level above joins them; the stability bench breaks the loop there.
.subckt reset_ref VTGT VRST FBO FBI IBOTA VDD VSS

* bias: identical nfet_01v8 units W 2 L 3, ~52 nA each from the bias block's ~0.26 uA
XMB1 IBOTA IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode, 5 units: L 3 in the 2-4 um bin
XMB2 IBOTA IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode
XMB3 IBOTA IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode
XMB4 IBOTA IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode
XMB5 IBOTA IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode
XMT1 TAIL IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tail, 2 units = 0.1 uA: low gm1, small C_c
XMT2 TAIL IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tail; slew I_tail/C_c = 26 mV/us
XMS1 VRST IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ output sink, 8 units = 0.4-0.45 uA
XMS2 VRST IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink: ~0.6 uA into 12 pF, 50 mV/us down
XMS3 VRST IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink
XMS4 VRST IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink
XMS5 VRST IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink
XMS6 VRST IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink
XMS7 VRST IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink
XMS8 VRST IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink

* input pair: an ABBA quad of fingers W 1.25 L 3 (A = XM1, B = XM2)
XM1a N1 FBI TAIL VSS sky130_fd_pr__nfet_01v8 W=1.25 L=3 as=0.3625 ad=0.3625 ps=3.08 pd=3.08 $ weak inversion at 1.0 V; 7.5 um2 a side: ~1.7 mV sigma
XM2a N2 VTGT TAIL VSS sky130_fd_pr__nfet_01v8 W=1.25 L=3 as=0.3625 ad=0.3625 ps=3.08 pd=3.08 $ non-inverting side
XM2b N2 VTGT TAIL VSS sky130_fd_pr__nfet_01v8 W=1.25 L=3 as=0.3625 ad=0.3625 ps=3.08 pd=3.08 $ non-inverting side
XM1b N1 FBI TAIL VSS sky130_fd_pr__nfet_01v8 W=1.25 L=3 as=0.3625 ad=0.3625 ps=3.08 pd=3.08 $ inverting side, FB

* load mirror: pfet_01v8_lvt ABBA quad of fingers W 1 L 3 (A = XM3, the diode)
XM3a N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ LVT: V_SG 0.26-0.57 V leaves the pair V_DS at 1.62 V
XM4a N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 6 um2 a side: ~4 mV sigma at the input
XM4b N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror output
XM3b N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ diode

* output stage: LVT PMOS common source, four fingers W 5.5 L 3 (11 x the load's W/L)
XM5a VRST N2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.5 L=3 as=1.595 ad=1.595 ps=11.58 pd=11.58 $ ~0.6 uA at the load's V_SG
XM5b VRST N2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.5 L=3 as=1.595 ad=1.595 ps=11.58 pd=11.58 $ V_SD 0.22 V at VDD = 1.62 V
XM5c VRST N2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.5 L=3 as=1.595 ad=1.595 ps=11.58 pd=11.58 $ output finger
XM5d VRST N2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.5 L=3 as=1.595 ad=1.595 ps=11.58 pd=11.58 $ output finger

* Miller compensation N2 - Rz - NZ - C_c - VRST
XRZ N2 NZ VSS sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kohm ~2.5/gm5: the zero to the left half-plane, ~270 kHz
XCC1 NZ VRST sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ 4 x 1 pF: unity gain ~33 kHz, a quarter of gm5/C_VRST
XCC2 NZ VRST sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ top plate on NZ, bottom on the output
XCC3 NZ VRST sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ Miller
XCC4 NZ VRST sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ Miller

* divider 2:5 of identical res_high_po units, VRST/FB = 7/5 = 1.4, 0.14 uA
XRT1 VRST RA VSS sky130_fd_pr__res_high_po w=0.35 l=1435 $ ~1.43 Mohm a unit, 14 strips of 102.5 um
XRT2 RA FBO VSS sky130_fd_pr__res_high_po w=0.35 l=1435 $ top leg: units 4 and 6 of 7 in the row
XRB1 FBO RB VSS sky130_fd_pr__res_high_po w=0.35 l=1435 $ bottom leg: units 1, 2, 3, 5 and 7
XRB2 RB RC VSS sky130_fd_pr__res_high_po w=0.35 l=1435 $ bottom leg
XRB3 RC RD VSS sky130_fd_pr__res_high_po w=0.35 l=1435 $ bottom leg
XRB4 RD RE VSS sky130_fd_pr__res_high_po w=0.35 l=1435 $ bottom leg
XRB5 RE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1435 $ bottom leg

* decoupling on VRST: holds the level while the reset shares it with 2 pF
XCD1 VSS VRST sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ 10 x 1 pF: 0.23 V dip from INT = 0
XCD2 VSS VRST sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ top plate VSS, bottom plate the VRST plane
XCD3 VSS VRST sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ decoupling
XCD4 VSS VRST sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ decoupling
XCD5 VSS VRST sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ decoupling
XCD6 VSS VRST sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ decoupling
XCD7 VSS VRST sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ decoupling
XCD8 VSS VRST sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ decoupling
XCD9 VSS VRST sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ decoupling
XCD10 VSS VRST sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ decoupling
.ends reset_ref
