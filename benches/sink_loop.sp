sink_loop: loop gain of the skimming sink's reference loop, broken at the array's gate port
* Review F9. The loop: D (IREF) -> native follower -> gate line VG -> the
* reference units' gm -> REFX -> reference top -> D. It is broken at the
* port between the two cells, skim_sink's VG (the follower's output, node
* VGS here) and mirror_array's VG (the units' gates, node VGA): a break at
* a port, not inside a cell, so the bench runs the same on the extracted
* core. Middlebrook's double injection there: a series voltage Vz and a
* shunt current Iz, both 0 at DC, so the operating point is the closed
* loop's; T = (Tv Ti - 1)/(Tv + Ti + 2), as in the stability bench.
* Around it: the bench's 50 nA reference with its 1 Gohm || 2 pF on D, INT
* held at 1.0 V, the array at code 128 with the half-LSB on (controls through
* 1 kohm, benches/code_drive.inc), the bias block's PMOS diode on the aux
* leg.
* Figures: phase_margin_deg (with the bench's 2 pF on D: the row
* sink_loop_stability, >= 60 deg), ugf_khz, loop_gain_db (at 1 Hz);
* pm_no_cref_deg and ugf_no_cref_khz with the bench's capacitor taken off
* (a reference source with no capacitance of its own); d_v, vg_v and
* skim_na at the operating point, which must be the working one (skim
* within 5% of 50 nA, else the run stops: an AC run about a dead sink would
* say nothing).

.include ../netlist/skim_sink.spice
.include ../netlist/mirror_array.spice
.include code_drive.inc

Vdd VDD 0 {vdd}

* The reference: 50 nA with 1 Gohm || 2 pF, into D.
Iref 0 IREF 50n
Rref IREF 0 1G
Cref IREF 0 2p

* INT held at 1.0 V; the source measures the skim.
Vint INT 0 1.0

* Code 128, half-LSB on (run mode), through the bench's code drive.
Vcode code 0 128
Vhsel hsel 0 1
Xdrv code hsel VDD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB code_drive

* The two cells, the loop broken between their VG ports.
Xsink INT SUMX DUMPX REFX IREF VGS VDD 0 skim_sink
Xarr VGA REFX SUMX DUMPX T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14
+ B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB IAUX 0 mirror_array
Vz VGA VGS dc 0 ac 1
Iz 0 VGA dc 0 ac 0

* Stands for the bias block's input: its PMOS diode on the aux leg.
XMaux IAUX IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

.save v(VGS) v(VGA) i(Vz) i(Vint) v(IREF)

.control
set num_threads=1
op
let skim_na = -i(vint) * 1e9
let d_v = v(iref)
let vg_v = v(vgs)
echo "skim_na = $&skim_na"
echo "d_v = $&d_v"
echo "vg_v = $&vg_v"
if abs(skim_na / 50 - 1) > 0.05
  echo "error: the operating point is not the working one (skim $&skim_na nA)"
  quit 1
end
* --- with the bench's 2 pF on D: voltage injection, then current injection
ac dec 20 1 100meg
alter @iz[acmag] = 1
alter @vz[acmag] = 0
ac dec 20 1 100meg
* --- the bench's capacitor taken off
alter cref = 1e-18
alter @iz[acmag] = 0
alter @vz[acmag] = 1
ac dec 20 1 100meg
alter @iz[acmag] = 1
alter @vz[acmag] = 0
ac dec 20 1 100meg

* Middlebrook: Tv = -v(VGS)/v(VGA) under voltage injection; Ti = i_r/i_in
* under current injection, i(Vz) flowing from VGA into the follower's side;
* T = (Tv Ti - 1)/(Tv + Ti + 2)
setplot ac1
let tv = -ac1.v(vgs)/ac1.v(vga)
let ti = ac2.i(vz)/(1 - ac2.i(vz))
let t_c = (tv*ti - 1)/(tv + ti + 2)
let t_c_db = db(t_c)
let t_c_ph = 180/pi*cph(t_c)
let tv = -ac3.v(vgs)/ac3.v(vga)
let ti = ac4.i(vz)/(1 - ac4.i(vz))
let t_n = (tv*ti - 1)/(tv + ti + 2)
let t_n_db = db(t_n)
let t_n_ph = 180/pi*cph(t_n)

let ugf_c = -1
let ugf_n = -1
let ph_c = -999
let ph_n = -999
meas ac ugf_c when t_c_db=0 fall=1
meas ac ugf_n when t_n_db=0 fall=1
meas ac ph_c find t_c_ph when t_c_db=0 fall=1
meas ac ph_n find t_n_ph when t_n_db=0 fall=1
let phase_margin_deg = 180 + ph_c
let pm_no_cref_deg = 180 + ph_n
let ugf_khz = ugf_c/1e3
let ugf_no_cref_khz = ugf_n/1e3
let loop_gain_db = t_c_db[0]
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_khz = $&ugf_khz"
echo "loop_gain_db = $&loop_gain_db"
echo "pm_no_cref_deg = $&pm_no_cref_deg"
echo "ugf_no_cref_khz = $&ugf_no_cref_khz"
.endc
.end
