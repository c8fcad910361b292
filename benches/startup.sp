startup: skim_sink + mirror_array from power-on, from a precharged gate line, and through a brown-out
* Review R3. VDD ramps 0 -> vdd in 10 us; the 50 nA reference ramps with it;
* the array's controls sit at code 128 (HALF on) and follow VDD through
* 1 kohm; INT is held at 1.0 V by a source that measures the skim.
*   run 1: every node from 0 (uic); at tdip, with everything settled, VDD
*          dips to 0.8 V (1 us edges, 20 us at 0.8 V) and returns.
*   run 2: the same ramp with the gate line VG precharged to VDD (.ic), up
*          to the dip's time only.
* Settled value: the skim just before the dip (runs 1 and 2) and at the end
* of run 1 (the brown-out). A settling time is the first time after which
* the skim stays within 1% of that value.
* Figures: settle_us (worst of from-0 and from-VDD, from the start of the
* ramp; row sink_startup <= 100 us), settle_from0_us, settle_fromvdd_us,
* settle_brownout_us (from the end of the dip, when VDD starts back up),
* sink_idd_na (the sink's own VDD current once settled, just before the
* dip in run 1: the gate-line follower, the dump top and the start-up's idle
* pull-up and injector), skim_na (the settled skim).
* Every figure comes from a port current (Vint, Vsink), never from a device
* inside a cell: an extracted netlist renames the devices (review F10).

.include ../netlist/skim_sink.spice
.include ../netlist/mirror_array.spice

.param tdip=250u
.param vgpre=0

Vdd VDD 0 PWL(0 0 10u {vdd} {tdip} {vdd} {tdip+1u} 0.8 {tdip+21u} 0.8 {tdip+22u} {vdd})

* The reference: 50 nA with 1 Gohm || 2 pF, into D, up with the supply.
Iref 0 IREF PWL(0 0 10u 50n)
Rref IREF 0 1G
Cref IREF 0 2p

* The measurement: INT held at 1.0 V.
Vint INT 0 1.0

* Controls at code 128, HALF on (T0-T7, TB8-TB14, BB0-BB3, HALF high): each pin
* follows VDD, or VSS, through 1 kohm (the kit inverters that drive them in the
* channel follow the supply as it ramps and dips).
RT0 VDD T0 1k
RT1 VDD T1 1k
RT2 VDD T2 1k
RT3 VDD T3 1k
RT4 VDD T4 1k
RT5 VDD T5 1k
RT6 VDD T6 1k
RT7 VDD T7 1k
RTB8 VDD TB8 1k
RTB9 VDD TB9 1k
RTB10 VDD TB10 1k
RTB11 VDD TB11 1k
RTB12 VDD TB12 1k
RTB13 VDD TB13 1k
RTB14 VDD TB14 1k
RBB0 VDD BB0 1k
RBB1 VDD BB1 1k
RBB2 VDD BB2 1k
RBB3 VDD BB3 1k
RHALF VDD HALF 1k
RTB0 0 TB0 1k
RTB1 0 TB1 1k
RTB2 0 TB2 1k
RTB3 0 TB3 1k
RTB4 0 TB4 1k
RTB5 0 TB5 1k
RTB6 0 TB6 1k
RTB7 0 TB7 1k
RT8 0 T8 1k
RT9 0 T9 1k
RT10 0 T10 1k
RT11 0 T11 1k
RT12 0 T12 1k
RT13 0 T13 1k
RT14 0 T14 1k
RB0 0 B0 1k
RB1 0 B1 1k
RB2 0 B2 1k
RB3 0 B3 1k
RHALFB 0 HALFB 1k

* The sink's supply through an ammeter.
Vsink VDD VDDS 0
Xsink INT SUMX DUMPX REFX IREF VG VDDS 0 skim_sink
Xarr VG REFX SUMX DUMPX T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14
+ B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB IAUX 0 mirror_array

* Stands for the bias block's input: its PMOS diode on the aux leg.
XMaux IAUX IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Run 2's precharge of the gate line (vgpre = 1); 0 in run 1, where uic
* starts every node at 0 anyway.
.ic v(VG)={vgpre*vdd}

* Gear integration: trapezoidal integration leaves a false nA of displacement
* current on INT for hundreds of us after the precharged start.
.option method=gear

.control
set num_threads=1
save i(vint) i(vsink) v(vdd) v(vg) v(iref)
let tdip = 250e-6
let tup = tdip + 21e-6

* run 1: from 0, then the brown-out
tran 0.1u 400u uic
let isk = -i(vint)
meas tran iset find isk at=249e-6
meas tran iend find isk at=399e-6
meas tran isink find i(vsink) at=249e-6
let sink_idd_na = isink * 1e9
let skim_na = iset * 1e9
let n = length(time)
let k = 0
let t0 = 0
let tb = 0
while k < n - 1
  if time[k] < tdip
    if abs(isk[k] / iset - 1) > 0.01
      let t0 = time[k + 1]
    end
  else
    if abs(isk[k] / iend - 1) > 0.01
      let tb = time[k + 1]
    end
  end
  let k = k + 1
end
let settle_from0_us = t0 * 1e6
let settle_brownout_us = 0
if tb > tup
  let settle_brownout_us = (tb - tup) * 1e6
end
* keep run 1's figures across reset (a new plot hides the old vectors)
set s_from0 = $&settle_from0_us
set s_brown = $&settle_brownout_us
set s_idle = $&sink_idd_na
set s_skim = $&skim_na

* run 2: the gate line precharged to VDD
alterparam vgpre=1
reset
save i(vint) v(vdd) v(vg) v(iref)
tran 0.1u 249u uic
let isk2 = -i(vint)
meas tran iset2 find isk2 at=248e-6
let n = length(time)
let k = 0
let t1 = 0
while k < n - 1
  if abs(isk2[k] / iset2 - 1) > 0.01
    let t1 = time[k + 1]
  end
  let k = k + 1
end
let settle_fromvdd_us = t1 * 1e6
let settle_from0_us = $s_from0
let settle_us = settle_from0_us
if settle_fromvdd_us > settle_us
  let settle_us = settle_fromvdd_us
end
echo "settle_us = $&settle_us"
echo "settle_from0_us = $s_from0"
echo "settle_fromvdd_us = $&settle_fromvdd_us"
echo "settle_brownout_us = $s_brown"
echo "sink_idd_na = $s_idle"
echo "skim_na = $s_skim"
.endc
.end
