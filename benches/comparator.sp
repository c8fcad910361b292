comparator: StrongARM fed by the two followers; sign at +-25 mV and far out, its offset and its kick
* The integrator block gives the followers (its reset switch held off) and
* the strongarm compares their outputs. INT is driven through 1 kohm; the
* target comes from 1.0 V through 10 kohm; STB comes from a kit buf_1 driven
* by a pulse source with 5 ns edges through 1 kohm; CMP loads a kit buf_1.
* Clock 16 kHz (P = 62.5 us, the channel's); each case has two settle cycles, the strobe
* cycle and the decide cycle, and CMP is read at the end of the decide cycle.
* Cases in turn, so that CMP must flip each time: +25 mV (1), -25 mV (0),
* INT at 1.9 V (1), INT at 0.1 V (0). The step is 25 mV, over 6 sigma of the
* offset's spread at INT in mismatch samples (sigma <= 4 mV, review F2), so
* that a sample's sign checks test the comparator's function, not its
* offset; each sample's own offset is printed beside them.
* offset_mv: the INT - VTGT step at which CMP flips, by bisection over
* +-50 mV (14 halvings, 6 uV), each run one strobe after a -50 mV strobe.
* kick_*: at the first strobe of the sign run (INT 25 mV above VTGT), the
* largest excursion of VTGT and of VOS from their level just before STB
* rises, over the strobe cycle (rise) and the decide cycle (fall), and how
* long after the edge it stays above a tenth of its peak. VTGT here has its
* 10 kohm source and its wire alone (no DI gate, whose ~10 pF in the channel
* shunts it): the worst case for the target.
* cmp_dyn_ua: the supply charge of one strobe spread over a 2.1875 ms frame.
* reltol=1e-5: at ngspice's 1e-3 the decision moved by mV with the time step
* (and even flipped at +-5 mV); at 1e-5 and 1e-6 it agrees within 10 uV.
* The kit's standard cells come with signoff sim.
.include ../netlist/integrator.spice
.include ../netlist/strongarm.spice
.include ../netlist/wireload.spice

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
* wire loads of the front end (no detector node here: DET on ground)
Xwl 0 INT VOS VOR VTGT VRST RSTB STB CMP 0 wl_front

.option method=gear reltol=1e-5
.save v(CMP) v(INT) v(VTGT) v(VOS) v(VOR) v(STB) v(VDD) i(Vdd)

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
echo "offset_mv = $&offset_mv"
.endc
.end
