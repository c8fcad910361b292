frontend: direct-injection input and integrator: DET, DI headroom, reset, injection, follower offset, supply, input flatness
* di_input and integrator with their real neighbours: a 10 Mohm x 50/ped
* bolometer from VBOL, VTGT from 1.0 V through 10 kohm, VRST from 1.4 V
* through 1 kohm (stands for the reset reference), RSTB from a kit inverter
* driven through 1 kohm with 5 ns edges, the followers loaded by the
* strongarm (one strobe at 5 us through a kit buffer), CMP by a kit buffer.
* Stand-ins for blocks that are not here: a bench source of 0.25 uA into
* IBSF with 1 Gohm (the bias block), and a bench sink on INT of ped + 1 nA
* (the skim sink, with a net 1 nA of discharge so that INT crosses 1.0 V
* about 0.8 ms after the reset opens).
* Runs: (1) reset on, V_DET read, then VBOL = V_DET + 0.5 V so that the
* bolometer carries ped_na (three passes); (2) INT from 0 V, reset on until 62.5 us, then
* integration: settling, V_DET, V_SD at INT = 1.4 V, the injection as the
* switch opens, VOS - VOR at INT = 1.0 V, VDD current; (3) INT from 1.95 V,
* reset on: settling; (4) reset off, INT held at 0.05 V through 1 kohm
* (a search frame with too much skim): the largest V_SD.
* The kit's standard cells come with signoff sim.
.include ../netlist/di_input.spice
.include ../netlist/integrator.spice
.include ../netlist/strongarm.spice

.param vdd=1.8
.param ped_na=50
.param vbol=2.3
* INT at t = 0 (.ic), the inverter input before the reset opens, when it opens
.param int0=0 rsc0={vdd} topen=62.5u
* pin on INT: 1 kohm to 0.05 V in run 4, open (1e15 ohm, 1 fA) otherwise
.param rpin=1e15

Vdd VDD 0 {vdd}
* bolometer: 10 Mohm x 50/ped from VBOL
Vbol VBOL 0 {vbol}
Rbol VBOL DET {10meg*50/ped_na}
* target, quiet, through 10 kohm
Vtgt vtgt_s 0 1.0
Rtgt vtgt_s VTGT 10k
* reset reference stand-in: 1.4 V through 1 kohm
Vrst vrst_s 0 1.4
Rrst vrst_s VRST 1k
* reset control: kit inverter, its input high (RSTB low, reset on) until topen
Vrsc rsc_s 0 PWL(0 {rsc0} {topen} {rsc0} {topen+5n} 0)
Rrsc rsc_s rsc 1k
Xrinv rsc 0 0 VDD VDD RSTB sky130_fd_sc_hd__inv_1
* stands for the bias block: 0.25 uA into IBSF with 1 Gohm in parallel, from
* a supply of its own so that i(Vdd) is the front end's current alone
Vbsf VDDB 0 {vdd}
Ibsf VDDB IBSF 0.25u
Rbsf VDDB IBSF 1G
* stands for the skim sink: ped + 1 nA out of INT
Isk INT 0 {ped_na*1n+1n}
* pin for run 4
Vpin pin_s 0 0.05
Rpin pin_s INT {rpin}
* strobe: one 15.62 us pulse at 5 us through a kit buffer (a kick, not the
* frame's 62.5 us strobe cycle), so that the SR latch leaves the metastable
* operating point that ngspice may start it at
Vstb stb_s 0 PULSE(0 {vdd} 5u 5n 5n 15.62u 1)
Rstb stb_s stbi 1k
Xsbuf stbi 0 0 VDD VDD STB sky130_fd_sc_hd__buf_1

Xdi DET INT VTGT di_input
Xint INT VOS VTGT VOR VRST RSTB IBSF VDD 0 integrator
Xsa VOS VOR STB CMP VDD 0 strongarm
Xcbuf CMP 0 0 VDD VDD cmpo sky130_fd_sc_hd__buf_1

* input flatness: a second input, INT2 held by a source, its own target
Vbol2 VBOL2 0 2.3
Rbol2 VBOL2 DET2 {10meg*50/ped_na}
Vtg2 VTG2 0 dc 1.0 ac 0
Vint2 INT2 0 dc 1.0
Xdi2 DET2 INT2 VTG2 di_input

.ic v(INT)={int0}
.option method=gear reltol=1e-5
.save v(INT) v(DET) v(VOS) v(VOR) i(Vdd) v(DET2) i(Vint2) i(Vtg2)

.control
set num_threads=1
* --- run 1: V_DET with the reset on, to set VBOL; three passes, since
* V_DET moves by n U_T ln(I'/I) with the current of the guess before
alterparam topen = 1
alterparam int0 = 1.4
set vbs = 2.3
set kk = 0
while $kk < 3
  alterparam vbol = $vbs
  reset
  tran 10n 30u
  meas tran vdet1 FIND v(DET) AT=29u
  let vb = vdet1 + 0.5
  set vbs = $&vb
  let kn = $kk + 1
  set kk = $&kn
end
* --- run 2: from INT = 0, reset until 62.5 us, then integrate
alterparam vbol = $vbs
alterparam topen = 62.5u
alterparam int0 = 0
reset
tran 10n 1100u
meas tran vdet_v FIND v(DET) AT=60u
meas tran vint_rst FIND v(INT) AT=60u
let vsd_min_v = vdet_v - vint_rst
meas tran ts0 WHEN v(INT)=1.399 RISE=1
set ts0s = $&ts0
meas tran vb4 FIND v(INT) AT=62u
meas tran va2 FIND v(INT) AT=64.5u
meas tran va4 FIND v(INT) AT=66.5u
* INT after the switch opens, its ramp taken back to the opening
let inj_mv = 1000*((va2 - (va4 - va2)) - vb4)
meas tran tcross WHEN v(INT)=1.0 FALL=1
meas tran vos1 FIND v(VOS) WHEN v(INT)=1.0 FALL=1
meas tran vor1 FIND v(VOR) WHEN v(INT)=1.0 FALL=1
let sf_offset_mv = 1000*(vos1 - vor1)
meas tran iavg AVG i(Vdd) FROM=200u TO=600u
let idd_ua = -1e6*iavg
echo "vdet_v = $&vdet_v"
echo "vsd_min_v = $&vsd_min_v"
echo "inj_mv = $&inj_mv"
echo "sf_offset_mv = $&sf_offset_mv"
echo "idd_ua = $&idd_ua"
* --- run 3: from INT = 1.95 V, reset on
alterparam topen = 1
alterparam int0 = 1.95
reset
tran 10n 30u
meas tran ts195 WHEN v(INT)=1.401 FALL=1
let tsl = ts195
if $ts0s > ts195
  let tsl = $ts0s
end
let reset_settle_us = 1e6*tsl
echo "reset_settle_us = $&reset_settle_us"
* --- run 4: reset off, INT held at 0.05 V through 1 kohm
alterparam rsc0 = 0
alterparam int0 = 0.05
alterparam rpin = 1k
reset
tran 10n 30u
meas tran vdet_pin FIND v(DET) AT=29u
meas tran vint_pin FIND v(INT) AT=29u
let vsd_max_v = vdet_pin - vint_pin
echo "vsd_max_v = $&vsd_max_v"
* --- run 5: input flatness; VBOL2 = V_DET2 + 0.5 V (ped_na through R_bol), three passes
set kk = 0
while $kk < 3
  op
  let vb2 = v(det2) + 0.5
  set vb2s = $&vb2
  alter vbol2 dc = $vb2s
  let kn = $kk + 1
  set kk = $&kn
end
op
let input_na = 1e9 * i(vint2)
echo "input_na = $&input_na"
dc vint2 0.6 1.4 0.01
let input_change_pa = 1e12 * (vecmax(i(vint2)) - vecmin(i(vint2)))
echo "input_change_pa = $&input_change_pa"
* the gate's capacitance on the target: INT2 at 1.0 V, DET2 on its bolometer
alter @vtg2[acmag] = 1
ac lin 1 1k 1k
let cg_vtgt_pf = -1e12 * imag(i(vtg2)) / (2 * pi * 1k)
echo "cg_vtgt_pf = $&cg_vtgt_pf"
.endc
.end
