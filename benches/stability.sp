stability: loop gain of the reset reference with its real loads
* Phase margin, unity-gain frequency and DC gain with the reset switch off and
* on (the worse is phase_margin_deg); VRST and the block's supply current.
* The loop is broken between the block's ports FBI (the amplifier's inverting
* input) and FBO (the divider's tap), which the level above joins: Middlebrook's
* double injection there, a series voltage Vz and a shunt current Iz, both 0 at
* DC, so the operating point is the closed loop's.

.include ../netlist/bias.spice
.include ../netlist/reset_ref.spice

Vdd VDD 0 {vdd}

* the quiet 1.0 V target through its 10 kohm
Vtsrc vt_src 0 1.0
Rtgt vt_src VTGT 10k

* bias block: the mirror array's aux leg stands as a 10 nA sink with 1 Gohm
Iaux IAUX 0 10n
Raux IAUX 0 1G
XB IAUX IBSF IBOTA VDD 0 bias
* IBSF's load: an NMOS diode like the integrator's follower-bias diode
* (nfet_01v8, ~0.25 uA), standing for the integrator
XFD1 IBSF IBSF 0 0 sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XFD2 IBSF IBSF 0 0 sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XFD3 IBSF IBSF 0 0 sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XFD4 IBSF IBSF 0 0 sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XFD5 IBSF IBSF 0 0 sky130_fd_pr__nfet_01v8 W=2 L=3 as=0.58 ad=0.58 ps=4.58 pd=4.58

* the block's supply, through an ammeter
Viota VDD VDDO 0

* the block, its loop broken between FBI and FBO
XR VTGT VRST FBO FBI IBOTA VDDO 0 reset_ref
Vz FBI FBO dc 0 ac 1
Iz 0 FBI dc 0 ac 0

* the reset switch and the integrating node (2.0 pF MIM, 31.5 um square)
Vrstb rstb_src 0 0
Rrstb rstb_src RSTB 1k
XSW INT RSTB VRST VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCI INT 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

.option method=gear
.save v(VRST) v(FBI) v(FBO) i(Vz) i(Viota) v(VDD)

.control
set num_threads=1
* --- switch on (gate at 0): voltage injection, then current injection
op
let vdd_v = v(vdd)
set vdd_s = "$&vdd_v"
ac dec 20 0.01 100meg
alter @iz[acmag] = 1
alter @vz[acmag] = 0
ac dec 20 0.01 100meg
* --- switch off (gate at VDD)
alter vrstb dc = $vdd_s
alter @iz[acmag] = 0
alter @vz[acmag] = 1
ac dec 20 0.01 100meg
alter @iz[acmag] = 1
alter @vz[acmag] = 0
ac dec 20 0.01 100meg

* Middlebrook: Tv = -v(FBO)/v(FBI) under voltage injection; Ti = i_r/i_in
* under current injection, i(Vz) flowing from FBI into the divider's side;
* T = (Tv Ti - 1)/(Tv + Ti + 2)
setplot ac1
let tv = -ac1.v(fbo)/ac1.v(fbi)
let ti = ac2.i(vz)/(1 - ac2.i(vz))
let t_on = (tv*ti - 1)/(tv + ti + 2)
let t_on_db = db(t_on)
let t_on_ph = 180/pi*cph(t_on)
let a_on = db(ac1.v(vrst)/ac1.v(fbi))
let tv = -ac3.v(fbo)/ac3.v(fbi)
let ti = ac4.i(vz)/(1 - ac4.i(vz))
let t_off = (tv*ti - 1)/(tv + ti + 2)
let t_off_db = db(t_off)
let t_off_ph = 180/pi*cph(t_off)
let a_off = db(ac3.v(vrst)/ac3.v(fbi))

let ugf_on = -1
let ugf_off = -1
let ph_on = -999
let ph_off = -999
meas ac ugf_on when t_on_db=0 fall=1
meas ac ugf_off when t_off_db=0 fall=1
meas ac ph_on find t_on_ph when t_on_db=0 fall=1
meas ac ph_off find t_off_ph when t_off_db=0 fall=1
let pm_on_deg = 180 + ph_on
let pm_off_deg = 180 + ph_off
let loop_gain_db = t_on_db[0]
let dc_gain_db = a_on[0]
if pm_on_deg < pm_off_deg
  let phase_margin_deg = pm_on_deg
  let ugf_khz = ugf_on/1e3
else
  let phase_margin_deg = pm_off_deg
  let ugf_khz = ugf_off/1e3
end
let ugf_on_khz = ugf_on/1e3
let ugf_off_khz = ugf_off/1e3
echo "phase_margin_deg = $&phase_margin_deg"
echo "pm_switch_on_deg = $&pm_on_deg"
echo "pm_switch_off_deg = $&pm_off_deg"
echo "ugf_khz = $&ugf_khz"
echo "ugf_switch_on_khz = $&ugf_on_khz"
echo "ugf_switch_off_khz = $&ugf_off_khz"
echo "dc_gain_db = $&dc_gain_db"
echo "loop_gain_db = $&loop_gain_db"

* --- idle figures from a transient, switch off, loop closed (Vz = 0 at DC)
tran 1u 300u
meas tran vrst_v avg v(vrst) from=200u to=300u
meas tran iota avg i(viota) from=200u to=300u
let iota_ua = iota/1e-6
echo "vrst_v = $&vrst_v"
echo "iota_ua = $&iota_ua"
.endc
.end
