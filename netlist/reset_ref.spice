* reset_ref: the reset reference, VRST = 1.4 x VTGT = 1.40 V.
* A two-stage Miller OTA (NMOS input pair, LVT PMOS mirror load, LVT PMOS
* common-source output, so VRST = 1.40 V holds at VDD = 1.62 V) in a
* non-inverting loop of gain 1.4 set by a res_high_po divider, with 10 pF of
* MIM decoupling on VRST. VTGT only sees a MOS gate. Bias: the bias block
* sources ~0.26 uA into IBOTA, an NMOS diode of 5 units (~52 nA each)
* mirrored to a 2-unit tail and an 8-unit output sink.
* Supply at tt: tail 0.10 + output stage 0.45 + divider 0.14 = 0.70 uA from
* VDD, plus the 0.26 uA that the bias block sends in at IBOTA: ~1.0 uA.
* Passives: divider 7 x 1435 um of 0.35 um res_high_po (10.0 mm, 10 Mohm),
* Rz 250 um, MIM 14 x 1 pF (10 decoupling, 4 Miller).
* The block is split in two cells so that the stability bench can break the
* loop between them at FB: reset_ota (the amplifier) and reset_fb (divider
* and decoupling). reset_ref is the two joined at FB and is the block's cell.

* --- the amplifier: INP non-inverting, INN inverting, OUT the output
.subckt reset_ota INP INN OUT IBOTA VDD VSS
* bias diode and its mirrors: identical units nfet_01v8 W=2 L=3 (bin L 2-4,
* W 1-3), ~52 nA each at V_GS ~0.45-0.55 V over corners; repeated, no m=
XMB1 IBOTA IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB2 IBOTA IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB3 IBOTA IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB4 IBOTA IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB5 IBOTA IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* tail: 2 units = 0.1 uA, 50 nA a side (a low gm1 keeps the Miller cap small;
* slew I_tail/C_c = 26 mV/us)
XMT1 TAIL IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMT2 TAIL IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* input pair: nfet_01v8 in weak inversion at 1.0 V common mode; TAIL sits
* at 0.38-0.46 V; W*L = 7.5 um2: ~1.7 mV sigma of offset for the pair
XM1 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8 W=2.5 L=3 as=0.725 ad=0.725 ps=5.58 pd=5.58
XM2 N2 INP TAIL VSS sky130_fd_pr__nfet_01v8 W=2.5 L=3 as=0.725 ad=0.725 ps=5.58 pd=5.58
* load mirror: pfet_01v8_lvt (pfet_01v8 needs V_SG ~1.03 V at ss 0 C, which
* would leave the input pair ~0.1 V of V_DS at VDD = 1.62 V; LVT needs
* 0.26-0.57 V); W*L = 6 um2: ~4 mV sigma referred to the input, ~6 mV
* at VRST, which the trim search absorbs
XM3 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM4 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* output stage: LVT PMOS common source, 11 x the load's W/L for its
* quiescent ~0.6 uA (sink 0.45 + divider 0.14) at the load's V_SG; drawn as
* one wide device (the loop sets its current, a ratio error only moves N2);
* V_SD = 0.22 V at VDD = 1.62 V, above the ~0.1 V it needs at this density
XM5 OUT N2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=22 L=3 as=6.38 ad=6.38 ps=44.58 pd=44.58
* output sink: 8 units = 0.4-0.45 uA (it pulls VRST down after a reset
* from a high INT: ~0.6 uA into 12 pF is 50 mV/us)
XMS1 OUT IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS2 OUT IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS3 OUT IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS4 OUT IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS5 OUT IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS6 OUT IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS7 OUT IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS8 OUT IBOTA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Miller compensation N2-RZ-OUT: 4 x 1 pF MIM units (22.2 um square) put
* the loop's unity gain near 33 kHz, a quarter of the output pole gm5/C_VRST
* (gm5 ~10 uS: ~130 kHz with 12 pF on VRST); the 250 kohm res_high_po
* (w 0.35, l 250) in series, ~2.5/gm5, turns the right-half-plane zero into
* a left-half one near 270 kHz (3 pF without Rz left 60-62 deg)
XRZ N2 NZ VSS sky130_fd_pr__res_high_po w=0.35 l=250
XCC1 NZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCC2 NZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCC3 NZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCC4 NZ OUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
.ends reset_ota

* --- the feedback divider and the decoupling on VRST
.subckt reset_fb VRST FB VSS
* divider 2:5 of identical res_high_po units (w = 0.35 um, l = 1435 um,
* ~1.43 Mohm each; 10 mm of poly in all): VRST/FB = 7/5 = 1.4, 0.14 uA
XRT1 VRST RA VSS sky130_fd_pr__res_high_po w=0.35 l=1435
XRT2 RA FB VSS sky130_fd_pr__res_high_po w=0.35 l=1435
XRB1 FB RB VSS sky130_fd_pr__res_high_po w=0.35 l=1435
XRB2 RB RC VSS sky130_fd_pr__res_high_po w=0.35 l=1435
XRB3 RC RD VSS sky130_fd_pr__res_high_po w=0.35 l=1435
XRB4 RD RE VSS sky130_fd_pr__res_high_po w=0.35 l=1435
XRB5 RE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1435
* decoupling: 10 x 1 pF MIM units on VRST, holds the level while the reset
* switch shares it with the 2 pF node (a 0.23 V dip from INT = 0)
XCD1 VRST VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCD2 VRST VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCD3 VRST VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCD4 VRST VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCD5 VRST VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCD6 VRST VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCD7 VRST VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCD8 VRST VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCD9 VRST VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCD10 VRST VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
.ends reset_fb

* --- the block
.subckt reset_ref VTGT VRST IBOTA VDD VSS
XA VTGT FB VRST IBOTA VDD VSS reset_ota
XF VRST FB VSS reset_fb
.ends reset_ref
