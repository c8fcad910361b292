comparator: sign, offset at INT and kick of the StrongARM with its followers
* Prints the four sign checks, the offset referred to INT near 1.0 V (signed and
* its magnitude), the kick on VTGT and VOS, and the charge each strobe edge
* draws from the target source.
* reltol=1e-5: at ngspice's 1e-3 the decision moved by mV with the time step
* (and even flipped at +-5 mV); at 1e-5 and 1e-6 it agrees within 10 uV.
.include ../netlist/integrator.spice
.include ../netlist/strongarm.spice

.param vdd=1.8
.param P=62.5u
.param vt=1.0
* the four INT levels of the sign run; the bisection run uses the first two
.param v1={vt+25m} v2={vt-25m} v3=1.9 v4=0.1

Vdd VDD 0 {vdd}
* target, quiet, through 10 kohm
Vtgt vtgt_s 0 {vt}
Rtgt vtgt_s VTGT 10k
* INT through 1 kohm, stepped at each case's start with 100 ns edges
Vint int_s 0 PWL(0 {v1} {4*P} {v1} {4*P+100n} {v2} {8*P} {v2} {8*P+100n} {v3} {12*P} {v3} {12*P+100n} {v4})
Rint int_s INT 1k
* reset reference stand-in: 1.4 V through 1 kohm
Vrst vrst_s 0 1.4
Rrst vrst_s VRST 1k
* reset held off: kit inverter with its input low gives RSTB high
Vrsc rsc_s 0 0
Rrsc rsc_s rsc 1k
Xrinv rsc 0 0 VDD VDD RSTB sky130_fd_sc_hd__inv_1
* stands for the bias block: 0.25 uA into IBSF with 1 Gohm in parallel, from
* a supply of its own so that i(Vdd) is the front end's current alone
Vbsf VDDB 0 {vdd}
Ibsf VDDB IBSF 0.25u
Rbsf VDDB IBSF 1G
* strobe: pulse source, 5 ns edges, 1 kohm, kit buf_1
Vstb stb_s 0 PULSE(0 {vdd} {2*P} 5n 5n {P-5n} {4*P})
Rstb stb_s stbi 1k
Xsbuf stbi 0 0 VDD VDD STB sky130_fd_sc_hd__buf_1

Xint INT VOS VTGT VOR VRST RSTB IBSF VDD 0 integrator
Xsa VOS VOR STB CMP VDD 0 strongarm
* CMP's next stage: the logic's kit input buffer
Xcbuf CMP 0 0 VDD VDD cmpo sky130_fd_sc_hd__buf_1

.option method=gear reltol=1e-5
.save v(CMP) v(INT) v(VTGT) v(VOS) v(VOR) v(STB) v(VDD) i(Vdd) i(Vtgt)

.control
set num_threads=1
* --- sign run: four cases
tran 20n 1000u
meas tran vh FIND v(VDD) AT=1u
meas tran c1 FIND v(CMP) AT=249.8u
meas tran c1s FIND v(CMP) AT=188u
meas tran c2 FIND v(CMP) AT=499.8u
meas tran c2s FIND v(CMP) AT=438u
meas tran c3 FIND v(CMP) AT=749.8u
meas tran c3s FIND v(CMP) AT=688u
meas tran c4 FIND v(CMP) AT=999.8u
meas tran c4s FIND v(CMP) AT=938u
let half = vh/2
let cmp_p25 = c1 gt half
let cmp_m25 = c2 gt half
let cmp_high = c3 gt half
let cmp_low = c4 gt half
* CMP read just after STB falls and at the end of the decide cycle must agree
let hold_errors = (c1s gt half) ne cmp_p25
let hold_errors = hold_errors + ((c2s gt half) ne cmp_m25)
let hold_errors = hold_errors + ((c3s gt half) ne cmp_high)
let hold_errors = hold_errors + ((c4s gt half) ne cmp_low)
echo "cmp_p25 = $&cmp_p25"
echo "cmp_m25 = $&cmp_m25"
echo "cmp_high = $&cmp_high"
echo "cmp_low = $&cmp_low"
echo "hold_errors = $&hold_errors"
* kick of the first strobe (STB rises at 2P = 125 us, falls at 3P)
meas tran vt0 FIND v(VTGT) AT=124.75u
meas tran vs0 FIND v(VOS) AT=124.75u
let dvt = v(VTGT) - vt0
let dvs = v(VOS) - vs0
let adt = abs(dvt)
let ads = abs(dvs)
meas tran kvt MAX adt FROM=125u TO=187.4u
meas tran kvs MAX ads FROM=125u TO=187.4u
meas tran kvtf MAX adt FROM=187.5u TO=249.5u
meas tran kvsf MAX ads FROM=187.5u TO=249.5u
let kick_vtgt_mv = 1000*kvt
let kick_vos_mv = 1000*kvs
let kick_vtgt_fall_mv = 1000*kvtf
let kick_vos_fall_mv = 1000*kvsf
let tht = kvt/10
let ths = kvs/10
meas tran tkt WHEN adt=tht FALL=LAST FROM=125u TO=187.4u
meas tran tks WHEN ads=ths FALL=LAST FROM=125u TO=187.4u
let thtf = kvtf/10
meas tran tktf WHEN adt=thtf FALL=LAST FROM=187.5u TO=249.5u
let kick_vtgt_fall_ns = 1e9*(tktf - 187.5u)
let kick_vtgt_ns = 1e9*(tkt - 125u)
let kick_vos_ns = 1e9*(tks - 125u)
echo "kick_vtgt_mv = $&kick_vtgt_mv"
echo "kick_vtgt_ns = $&kick_vtgt_ns"
echo "kick_vtgt_fall_mv = $&kick_vtgt_fall_mv"
echo "kick_vtgt_fall_ns = $&kick_vtgt_fall_ns"
echo "kick_vos_mv = $&kick_vos_mv"
echo "kick_vos_ns = $&kick_vos_ns"
echo "kick_vos_fall_mv = $&kick_vos_fall_mv"
* charge through the target's 10 kohm, first 1 us after each edge, each sign
* apart: _out leaves the target source into VTGT (the column pulls VTGT
* down), _in flows back into it (the column pushes VTGT up)
let itg = -i(Vtgt)
let itg_out = itg*(itg gt 0)
let itg_in = -itg*(itg lt 0)
meas tran qro INTEG itg_out FROM=124.99u TO=126u
meas tran qri INTEG itg_in FROM=124.99u TO=126u
meas tran qfo INTEG itg_out FROM=187.49u TO=188.5u
meas tran qfi INTEG itg_in FROM=187.49u TO=188.5u
let q_vtgt_rise_out_fc = 1e15*qro
let q_vtgt_rise_in_fc = 1e15*qri
let q_vtgt_fall_out_fc = 1e15*qfo
let q_vtgt_fall_in_fc = 1e15*qfi
echo "q_vtgt_rise_out_fc = $&q_vtgt_rise_out_fc"
echo "q_vtgt_rise_in_fc = $&q_vtgt_rise_in_fc"
echo "q_vtgt_fall_out_fc = $&q_vtgt_fall_out_fc"
echo "q_vtgt_fall_in_fc = $&q_vtgt_fall_in_fc"
* dynamic supply charge of the second strobe (strobe and decide cycles, the
* STB buffer and the CMP load included) over the quiet current before it,
* spread over one 35-cycle frame (2.1875 ms); the second, since before the
* first strobe the SR latch may sit at its metastable operating point
meas tran iq AVG i(Vdd) FROM=280u TO=360u
meas tran qs INTEG i(Vdd) FROM=373u TO=499u
let cmp_dyn_ua = -1e6*(qs - iq*126u)/2.1875m
let follow_ua = -1e6*iq
echo "cmp_dyn_ua = $&cmp_dyn_ua"
echo "follow_ua = $&follow_ua"
set thr = $&half
* --- offset: bisection on the step of the second strobe
set lo = -0.05
set hi = 0.05
let k = 0
set kk = 0
while $kk < 14
  let mid = ($lo + $hi)/2
  set midv = $&mid
  let v2v = 1.0 + mid
  set v2s = $&v2v
  alterparam v1 = 0.95
  alterparam v2 = $v2s
  reset
  tran 20n 500u
  meas tran cb FIND v(CMP) AT=499.8u
  let up = cb gt $thr
  if up
    set hi = $midv
  else
    set lo = $midv
  end
  let kn = $kk + 1
  set kk = $&kn
end
let offset_mv = 1000*($lo + $hi)/2
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
.endc
.end
