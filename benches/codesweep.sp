codesweep: skim_sink + mirror_array, the skim at every code, INT = 1.0 V
* Reviews R7 and R11. The skim into INT (held at 1.0 V by the measuring
* source) at every code 0..255 with HALF off, from a DC sweep of the code
* (the array's controls follow it through 1 kohm each), then the half-LSB
* leg alone (code 0, HALF on minus HALF off).
* Figures (pA unless named): lsb_pa (mean step, (I255 - I0) / 255),
* max_step_pa and min_step_pa (largest and smallest code-to-code step),
* leg_b3_pa .. leg_b0_pa (I(8), I(4), I(2), I(1) minus I(0)), leg_half_pa,
* unit_pa (one unary leg: I(16) - I(0)), i255_ratio (I(255) / 50 nA), i0_na
* and i255_na (the skim at codes 0 and 255: the trim span).
* The 256 currents go to codesweep_currents.txt in the run folder (code and
* skim in A, one line a code).

.include ../netlist/skim_sink.spice
.include ../netlist/mirror_array.spice
.include code_drive.inc

Vdd VDD 0 {vdd}

* The reference: 50 nA with 1 Gohm || 2 pF, into D.
Iref 0 IREF 50n
Rref IREF 0 1G
Cref IREF 0 2p

* The measurement: INT held at 1.0 V.
Vint INT 0 1.0

* Code selection (bench only): v(code) = 0..255, v(hsel) = HALF.
Vcode code 0 0
Vhsel hsel 0 0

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
save i(vint)
dc vcode 0 255 1
let isk = -i(vint)
let n = length(isk)
if n < 256
  echo "codesweep: the sweep gave $&n points, not 256"
  quit 1
end
wrdata codesweep_currents.txt isk
let steps = isk[1,255] - isk[0,254]
let lsb_pa = (isk[255] - isk[0]) / 255 * 1e12
let max_step_pa = vecmax(steps) * 1e12
let min_step_pa = vecmin(steps) * 1e12
let leg_b3_pa = (isk[8] - isk[0]) * 1e12
let leg_b2_pa = (isk[4] - isk[0]) * 1e12
let leg_b1_pa = (isk[2] - isk[0]) * 1e12
let leg_b0_pa = (isk[1] - isk[0]) * 1e12
let unit_pa = (isk[16] - isk[0]) * 1e12
let i255_ratio = isk[255] / 50e-9
let i0_na = isk[0] * 1e9
let i255_na = isk[255] * 1e9
let i0h0 = isk[0]
echo "lsb_pa = $&lsb_pa"
echo "max_step_pa = $&max_step_pa"
echo "min_step_pa = $&min_step_pa"
echo "leg_b3_pa = $&leg_b3_pa"
echo "leg_b2_pa = $&leg_b2_pa"
echo "leg_b1_pa = $&leg_b1_pa"
echo "leg_b0_pa = $&leg_b0_pa"
echo "unit_pa = $&unit_pa"
echo "i255_ratio = $&i255_ratio"
echo "i0_na = $&i0_na"
echo "i255_na = $&i255_na"
set s_i0 = $&i0h0
alter vcode dc = 0
alter vhsel dc = 1
op
let leg_half_pa = (-i(vint) - $s_i0) * 1e12
echo "leg_half_pa = $&leg_half_pa"
.endc
.end
