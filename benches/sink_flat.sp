sink_flat: skim_sink + mirror_array at code 128, HALF on, INT swept 0.6 -> 1.4 V
* The skim's output characteristic (review R4, R5). INT is held by a voltage
* source (the measurement) and swept across the integration window; the skim
* is the current it delivers into the output top. At INT = 1.0 V the deck
* also reads the nodes of the cascodes and the run-mode trim ends (HALF on):
* i255_ratio = I(255) / 50 nA and i0_ratio = I(0) / 50 nA, against the
* bench's 50 nA source (its 1 Gohm's D / 1 Gohm is part of the loss).
*
* Figures: change_pa (largest minus smallest skim over the sweep, pA; row
* skim_flatness <= 250 pA), sumx_v, refx_v, d_v, vg_v (V, at INT = 1.0 V),
* rout_gohm (dV/dI of the output at 1.0 V), i255_ratio, i0_ratio, and
* idd_na (the sink's and array's VDD current at code 128: dump, follower,
* start-up and the aux leg's 10 nA).

.include ../netlist/skim_sink.spice
.include ../netlist/mirror_array.spice
.include code_drive.inc

Vdd VDD 0 {vdd}

* The reference: 50 nA with 1 Gohm || 2 pF, into D.
Iref 0 IREF 50n
Rref IREF 0 1G
Cref IREF 0 2p

* The measurement: INT held and swept.
Vint INT 0 1.0

* Code selection (bench only): v(code) = 0..255, v(hsel) = HALF.
Vcode code 0 128
Vhsel hsel 0 1

* The array's controls for v(code) and v(hsel), each through 1 kohm (benches/code_drive.inc).
Xdrv code hsel VDD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB code_drive

Xsink INT SUMX DUMPX REFX IREF VG VDD 0 skim_sink
Xarr VG REFX SUMX DUMPX T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14
+ B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB IAUX 0 mirror_array

* Stands for the bias block's input: its PMOS diode on the aux leg.
XMaux IAUX IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

.control
set num_threads=1
save i(vint) i(vdd) v(sumx) v(refx) v(iref) v(vg) v(int)
dc vint 0.6 1.4 0.01
let isk = -i(vint)
meas dc imax max isk
meas dc imin min isk
let change_pa = (imax - imin) * 1e12
let gout = deriv(isk)
meas dc g1 find gout at=1.0
meas dc sumx_v find v(sumx) at=1.0
meas dc refx_v find v(refx) at=1.0
meas dc d_v find v(iref) at=1.0
meas dc vg_v find v(vg) at=1.0
meas dc i128 find isk at=1.0
meas dc idd find i(vdd) at=1.0
let rout_gohm = 1e-9 / g1
let i128_na = i128 * 1e9
let idd_na = -idd * 1e9
echo "change_pa = $&change_pa"
echo "sumx_v = $&sumx_v"
echo "refx_v = $&refx_v"
echo "d_v = $&d_v"
echo "vg_v = $&vg_v"
echo "rout_gohm = $&rout_gohm"
echo "i128_na = $&i128_na"
echo "idd_na = $&idd_na"
* The sweep for the datasheet's plot (scripts/plots.py): V(INT) and the
* skim in A, one line a point, in the run folder.
wrdata sink_flat_sweep.txt isk
alter vint dc = 1.0
alter vcode dc = 255
op
let i255_ratio = -i(vint) / 50e-9
echo "i255_ratio = $&i255_ratio"
alter vcode dc = 0
op
let i0_ratio = -i(vint) / 50e-9
echo "i0_ratio = $&i0_ratio"
.endc
.end
