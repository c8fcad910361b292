resetref: the reset reference recovering the 2 pF node in three short frames
* VRST's idle level, settling of INT to 1 mV of it after resets from 0 V,
* 1.95 V and 0 V (999 if a reset ends outside it), VRST's dip and rise, INT's
* spread, the kick on VTGT, the bias mirror's V_SG, V_SD and currents, and
* the block's supply current. Frames of 250 us: only the reset's 62.5 us and
* the idle level before it matter here.

.include ../netlist/bias.spice
.include ../netlist/reset_ref.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vdd VDD 0 {vdd}

* the quiet 1.0 V target through its 10 kohm
Vtsrc vt_src 0 1.0
Rtgt vt_src VTGT 10k

* bias block: the mirror array's aux leg stands as a 10 nA sink with 1 Gohm
Iaux IAUX 0 10n
Raux IAUX 0 1G
XB IAUX IBSF IBOTA VDD 0 bias
* IBSF's load through an ammeter: an NMOS diode standing for the
* integrator's follower-bias diode (nfet_01v8, ~0.25 uA)
Vibsf IBSF ibsf_l 0
XFD1 ibsf_l ibsf_l 0 0 sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XFD2 ibsf_l ibsf_l 0 0 sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XFD3 ibsf_l ibsf_l 0 0 sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XFD4 ibsf_l ibsf_l 0 0 sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XFD5 ibsf_l ibsf_l 0 0 sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* IBOTA's load is the block's own NMOS diode, through an ammeter
Vibota IBOTA ibota_r 0

* the block, its supply through an ammeter, its FBO and FBI joined as above it
Viota VDD VDDO 0
XR VTGT VRST FB FB ibota_r VDDO 0 reset_ref

* reset control: RST (high = reset) through 1 kohm, 5 ns edges, into the
* kit inverter whose output RSTB drives the reset switch's gate
Vrst rst_src 0 pulse(0 {vdd} 20u 5n 5n 62.5u 250u)
Rrst rst_src RST 1k
XINV RST 0 0 VDD VDD RSTB sky130_fd_sc_hd__inv_1
* the reset switch (kit pfet_01v8 W=0.42 L=0.15, well on VDD) and the
* integrating node (2.0 pF MIM, 31.5 um square)
XSW INT RSTB VRST VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCI INT 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* bench devices that set INT before each reset: pull-down (kit nfet, gate
* high 0-15 us and 400-510 us) and pull-up to 1.95 V (kit pfet, its well on
* the 1.95 V source, gate low 150-260 us)
Vpd pd_src 0 pwl(0 {vdd} 15u {vdd} 15.005u 0 400u 0 400.005u {vdd} 510u {vdd} 510.005u 0)
Rpd pd_src PDG 1k
XPD INT PDG 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
V195 v195_src 0 1.95
R195 v195_src V195 1k
Vpu pu_src 0 pwl(0 1.95 150u 1.95 150.005u 0 260u 0 260.005u 1.95)
Rpu pu_src PUG 1k
XPU INT PUG V195 V195 sky130_fd_pr__pfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.option method=gear reltol=1e-4
.save v(VRST) v(INT) v(RSTB) v(VTGT) v(IAUX) v(IBOTA) v(ibsf_l) v(VDD) i(Viota) i(Vibsf) i(Vibota)

.control
set num_threads=1
tran 20n 650u
* VRST's idle level, read once where the bench is quiet: before the first
* reset, INT held at 0 V with the switch off. (Read again 0-10 us after the
* pull-up lets go of INT at 1.95 V, it is not quiet: at ff, 70 C, 1.62 V INT
* sits above VDD and leaks 13-67 nA through the off switch into VRST, -5 mV;
* review F5.) Each reset must bring INT within 1 mV of this level.
meas tran vref1 avg v(vrst) from=10u to=19.9u
let vref2 = vref1
let vref3 = vref1
* INT's distance from it while the switch is closed (20-82.5 us etc.)
let e1 = abs(v(int) - vref1)
let e2 = abs(v(int) - vref2)
let e3 = abs(v(int) - vref3)
let tl1 = 1
let tl2 = 1
let tl3 = 1
meas tran tl1 when e1=1m cross=last from=20u to=82.4u
meas tran tl2 when e2=1m cross=last from=270u to=332.4u
meas tran tl3 when e3=1m cross=last from=520u to=582.4u
let s1 = (tl1 - 20u)/1u
let s2 = (tl2 - 270u)/1u
let s3 = (tl3 - 520u)/1u
let settle_us = s1
if s2 > settle_us
  let settle_us = s2
end
if s3 > settle_us
  let settle_us = s3
end
* INT still outside 1 mV when the switch opens counts as a miss
meas tran ee1 find e1 at=82.4u
meas tran ee2 find e2 at=332.4u
meas tran ee3 find e3 at=582.4u
if ee1 > 1m
  let settle_us = 999
end
if ee2 > 1m
  let settle_us = 999
end
if ee3 > 1m
  let settle_us = 999
end
* VRST's dip (INT from 0 V) and rise (INT from 1.95 V)
meas tran vmin1 min v(vrst) from=20u to=82.5u
meas tran vmin3 min v(vrst) from=520u to=582.5u
meas tran vmax2 max v(vrst) from=270u to=332.5u
let droop_mv = (vref1 - vmin1)/1m
if (vref3 - vmin3)/1m > droop_mv
  let droop_mv = (vref3 - vmin3)/1m
end
let rise_mv = (vmax2 - vref2)/1m
* INT held after the switch opens (2 us later): spread over the three
meas tran vi1 find v(int) at=84.5u
meas tran vi2 find v(int) at=334.5u
meas tran vi3 find v(int) at=584.5u
let hi = vi1
let lo = vi1
if vi2 > hi
  let hi = vi2
end
if vi3 > hi
  let hi = vi3
end
if vi2 < lo
  let lo = vi2
end
if vi3 < lo
  let lo = vi3
end
let int_spread_uv = (hi - lo)/1u
* the kick that the OTA's input gives the 1.0 V target line during resets
meas tran vtgt0 avg v(vtgt) from=5u to=19.9u
meas tran vtgt_hi max v(vtgt) from=20u to=650u
meas tran vtgt_lo min v(vtgt) from=20u to=650u
let vtgt_kick_uv = (vtgt_hi - vtgt0)/1u
if (vtgt0 - vtgt_lo)/1u > vtgt_kick_uv
  let vtgt_kick_uv = (vtgt0 - vtgt_lo)/1u
end
* the bias mirror's diode and its outputs' V_SD at idle
meas tran v_iaux avg v(iaux) from=5u to=19.9u
meas tran v_ibota avg v(ibota) from=5u to=19.9u
meas tran v_ibsf avg v(ibsf_l) from=5u to=19.9u
meas tran v_dd avg v(vdd) from=5u to=19.9u
let vsg_diode_v = v_dd - v_iaux
let vsd_ibota_v = v_dd - v_ibota
let vsd_ibsf_v = v_dd - v_ibsf
* idle currents, averaged before the first reset
meas tran ibsf avg i(vibsf) from=5u to=19.9u
meas tran ibota avg i(vibota) from=5u to=19.9u
meas tran iota avg i(viota) from=5u to=19.9u
let vrst_v = vref1
let ibsf_ua = ibsf/1u
let ibota_ua = ibota/1u
let iota_ua = iota/1u
echo "vrst_v = $&vrst_v"
echo "settle_us = $&settle_us"
echo "settle_from0_us = $&s1"
echo "settle_from195_us = $&s2"
echo "droop_mv = $&droop_mv"
echo "rise_mv = $&rise_mv"
echo "int_spread_uv = $&int_spread_uv"
echo "vtgt_kick_uv = $&vtgt_kick_uv"
echo "vsg_diode_v = $&vsg_diode_v"
echo "vsd_ibota_v = $&vsd_ibota_v"
echo "vsd_ibsf_v = $&vsd_ibsf_v"
echo "ibsf_ua = $&ibsf_ua"
echo "ibota_ua = $&ibota_ua"
echo "iota_ua = $&iota_ua"
.endc
.end
