mc_blocks: one sample's block figures for the model (command bench mc_trim)
* Every analog block of the channel once, in one deck, so that one sample is
* one mismatch draw of the whole column (ngspice draws mismatch in parse
* order: two decks would repeat one stream). model/mc_trim.py writes the run
* deck in $SIGNOFF_DIR: $SIGNOFF_HEADER (models, corner, seed), then
* $SIGNOFF_NETLIST (the blocks), the kit's buf_1 (from the kit's SPICE), the
* code drive, .param ped_na, then this file below its title.
*
* The channel's nets as in netlist/channel.spice, with the logic replaced by
* bench drives: the array's controls from benches/code_drive.inc (each level
* through 1 kohm, for the kit inverters), RSTB from a source through 1 kohm,
* STB from a pulse source with 5 ns edges through 1 kohm and a kit buf_1, CMP
* loaded by a kit buf_1. Bench sources as in benches/channel_sources.inc:
* VTGT 1.0 V through 10 kohm, IREF 50 nA with 1 Gohm || 2 pF, the bolometer
* R_bol = 10 Mohm x 50 / ped_na from VBOL = V_DET + 0.5 V (V_DET read with the
* reset on, as the channel bench reads it during power-up).
*
* INT is held by Vint through Rint (1 ohm; 1e15 ohm releases it). Three
* 0 V sources split its current by block: i(Vmsk) the skim into the sink's
* output top, i(Vmdi) the detector current out of the DI input, i(Vmig) what
* the integrator takes (reset switch leakage, follower gate).
*
* Runs (ops, ac, then one short transient, in the order 1, 3, 4, 5, 2):
*  1. op, reset on, INT released, ped_na forced into DET (Ical, R_bol open):
*     V_rst (reset_ref's output loaded by the switch, INT and both currents)
*     and V_DET; then VBOL = V_DET + 0.5 V through R_bol, reset off, INT held.
*  2. the comparator's offset with its followers: INT - VTGT at which CMP
*     flips, by bisection over +-64 mV (7 sigma of the offset's spread,
*     8.8-8.95 mV at INT with the first cut's sizes) with seven strobes in
*     one transient (1 mV; the transient pauses after each strobe to set
*     the next level). At +-24 mV, 2 of 50 samples at slow_cold pinned at
*     the range's end.
*  3. a dc sweep at INT = 1.0 V: the skim at codes 0, 16, .., 240 (the fixed
*     leg and one more unary leg each), 136, 132, 130, 129 (each ladder bit on
*     top of 128), 128 and 128 with the half-LSB leg on.
*  4. a dc sweep at codes 0 and 255 over V(INT) = 0.6, 1.0, 1.4 V (the window): the skim's dependence
*     on V(INT) at both ends of the code range, the detector current I_det(V)
*     through the DI input and its bolometer, and the integrator's current.
*  5. ac at 1 kHz, 1 V on Vint, at V(INT) = 0.6 and 1.4 V: the whole node's
*     capacitance C = -Im(i(Vint)) / (2 pi f), MIM and every device on INT.
* The ops and sweep points run at reltol=1e-5 with up to 500 Newton
* iterations a point (itl1, itl2; at ngspice's 100 and 50 a sweep point
* often fell back to gmin stepping, which settled now and then on a false
* state of the sink), the transient at reltol=1e-4 with bypass on. A sample
* took 32-69 CPU-seconds on a loaded machine (model/mc_trim.py runs the
* sweeps once more from the other end when a point lands on a false state).
* The deck echoes its figures in lines that model/blocks.py reads:
*   fig NAME VALUE, strobe MID CMP, leg CODE HALF ISKIM,
*   sw CODE V ISKIM IDET IINT, cac V C
* and it fails on any that is missing or garbled.

Vdd VDD 0 {vdd}

* bench sources
Vtgt vtgt_s 0 1.0
Rtgt vtgt_s VTGT 10k
Iref 0 IREF 50n
Rref IREF 0 1G
Cref IREF 0 2p
* bolometer: R_bol open and Ical on for the V_DET run, then the resistor
.csparam rbolv={10meg*50/ped_na}
Vbol VBOL 0 2.3
Rbol VBOL DET 1e15
Ical 0 DET {ped_na*1n}

* INT held by Vint through Rint (1 ohm; 1e15 ohm releases it)
Vint int_s 0 dc 1.0 ac 1
Rint int_s INT 1e15
Vmsk INT INTS 0
Vmdi INTD INT 0
Vmig INT INTI 0

* the code and the half-LSB leg from a selector, so that one dc sweep steps
* through every configuration that the legs need (sel 0..15: codes 0, 16,
* .., 240; 16..19: 136, 132, 130, 129; 20: 128; 21: 128 with the half-LSB
* on; 22: 255); sel 20 (code 128) in the other runs
Vsel sel 0 dc 20
Bcode code 0 V = pwl(v(sel), 0,0, 15,240, 16,136, 17,132, 18,130, 19,129, 20,128, 21,128, 22,255)
Bhsel hsel 0 V = (v(sel) > 20.5) && (v(sel) < 21.5) ? 1 : 0
Xdrv code hsel VDD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB code_drive
* reset control: 0 (on) for the V_rst run, VDD (off) after it
Vrstb rstb_s 0 0
Rrstb rstb_s RSTB 1k
* strobe: seven 0.7 us strobes every 1.5 us from 0.5 us, 5 ns edges
Vstb stb_s 0 dc 0 pwl(0.000u 0 0.500u 0 0.505u {vdd} 1.200u {vdd} 1.205u 0 2.000u 0 2.005u {vdd}
+ 2.700u {vdd} 2.705u 0 3.500u 0 3.505u {vdd} 4.200u {vdd} 4.205u 0 5.000u 0 5.005u {vdd} 5.700u {vdd}
+ 5.705u 0 6.500u 0 6.505u {vdd} 7.200u {vdd} 7.205u 0 8.000u 0 8.005u {vdd} 8.700u {vdd}
+ 8.705u 0 9.500u 0 9.505u {vdd} 10.200u {vdd} 10.205u 0)
Rstb stb_s stbi 1k
Xsbuf stbi 0 0 VDD VDD STB sky130_fd_sc_hd__buf_1
Xcbuf CMP 0 0 VDD VDD cmpo sky130_fd_sc_hd__buf_1

* the channel's blocks, one instance each (netlist/channel.spice)
Xdi   DET INTD VTGT di_input
Xsink INTS SUMX DUMPX REFX IREF VG VDD 0 skim_sink
Xarr  VG REFX SUMX DUMPX T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+     TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14
+     B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB IAUX 0 mirror_array
Xint  INTI VOS VTGT VOR VRST RSTB IBSF VDD 0 integrator
Xref  VTGT VRST FB FB IBOTA VDD 0 reset_ref
Xcmp  VOS VOR STB CMP VDD 0 strongarm
Xbias IAUX IBSF IBOTA VDD 0 bias

.option method=gear reltol=1e-5 itl1=500 itl2=500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vrst) v(det) v(int) v(cmp) v(code) v(hsel) i(vmsk) i(vmdi) i(vmig) i(vint)

* --- 1. reset on, INT released, ped_na forced into DET: V_rst and V_DET
op
let vh = v(vdd)
let half = vh/2
set thr = $&half
let vrst_v = v(vrst)
let vdet_v = v(det)
let vint_rst_v = v(int)
let vbolv = v(det) + 0.5
echo "fig vrst_v $&vrst_v"
echo "fig vdet_v $&vdet_v"
echo "fig vint_rst_v $&vint_rst_v"
* from here on the bolometer carries the current; reset off; INT held
alter ical dc = 0
alter rbol = $&rbolv
alter vbol dc = $&vbolv
alter vrstb dc = $&vh
alter rint = 1

* --- 3. the legs at INT = 1.0 V: one dc sweep of the selector. Each op
* from scratch lands now and then on a false sink state (the skim at a few
* nA or at uA: 5 in a first run of 14 samples at slow_cold, one op a
* configuration); a sweep follows its first point's state.
alter vint dc = 1.0
dc vsel 0 21 1
let isv = i(vmsk)
let cv = v(code)
let hv = v(hsel)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21
  let x = isv[$k]
  let c = cv[$k]
  let h = hv[$k]
  echo "leg $&c $&h $&x"
end

* --- 4. codes 0 and 255 over the window, V(INT) = 0.6, 1.0, 1.4 V: the
* skim, I_det and the integrator, one nested dc sweep
dc vint 0.6 1.4 0.4 vsel 0 22 22
let isv = i(vmsk)
let idv = i(vmdi)
let igv = i(vmig)
let cv = v(code)
let vv = v(int)
foreach k 0 1 2 3 4 5
  let x = isv[$k]
  let d = idv[$k]
  let g = igv[$k]
  let c = cv[$k]
  let w = vv[$k]
  echo "sw $&c $&w $&x $&d $&g"
end
alter vint dc = 1.0

* --- 5. the whole node's capacitance, ac at 1 kHz
foreach vv 0.6 1.4
  alter vint dc = $vv
  ac lin 1 1k 1k
  let cval = -imag(i(vint)) / (2*pi*1k)
  echo "cac $vv $&cval"
end
* --- 2. the comparator's offset: seven strobes, bisection over +-64 mV.
* Run last: dc sweeps run after this transient (tolerances loosened, bypass
* on) landed on false states of the sink in 5 of 50 samples at slow_cold
* (a skim of 5-9 nA or uA), where the same sweeps run before it did not.
alter vint dc = 1.0
option reltol=1e-4 bypass=1
set lo = -0.064
set hi = 0.064
set midv = 0
stop when time > 1.1u
tran 10n 11.0u
foreach k 2 3 4 5 6 7 8
  let cb = v(cmp)[length(v(cmp)) - 1]
  echo "strobe $midv $&cb"
  let up = cb gt $thr
  if up
    set hi = $midv
  else
    set lo = $midv
  end
  let mid = ($lo + $hi)/2
  set midv = $&mid
  let vi = 1.0 + mid
  let trv = 1.1u + 1.5u * ($k - 1)
  alter vint dc = $&vi
  delete all
  let more = $k lt 8
  if more
    stop when time > $&trv
  end
  resume
end
delete all
let offset_mv = 1000*($lo + $hi)/2
echo "fig offset_mv $&offset_mv"
option reltol=1e-5 bypass=0
alter vint dc = 1.0

.endc
.end
