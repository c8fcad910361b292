agree: the analog channel on transistors, eight frames at fixed codes (command bench agree)
* Row model_agreement. model/agree.py writes the run deck in $SIGNOFF_DIR:
* $SIGNOFF_HEADER (models, corner), $SIGNOFF_NETLIST (the blocks), the kit's
* inv_1 and buf_1 (from the kit's SPICE), .param ped_na and
* the frames' code sources (below), then this file below its title.
*
* Every analog block of the channel once, on the nets of
* netlist/channel.spice, with no search: the logic's outputs come from bench
* sources and reach the blocks through the kit cells that netlist/ctrl.spice
* puts on them. Each source level (0 or VDD, 5 ns edges) goes through 1 kohm
* into a kit inv_1; the array's controls are complementary pairs, the first
* inv_1 giving XB and the second X, as in ctrl.spice; the reset switch's gate
* RSTB is an inv_1 of rst_int, the strobe a buf_1, CMP loads a buf_1.
*
* Frame n (n = 0..7), as the logic makes it (rtl/skim_ctrl.sv), 35 cycles
* of the 16 kHz clock from t_n = n x 35 x tck: the frame's code applied at
* t_n, the reset switch closed for 1 cycle (62.5 us), integration for 32
* cycles (2.000 ms), the strobe for one cycle, one decide cycle. The sources
* of the code (model/agree.py writes them):
*   V nodes therm0_s .. therm14_s, b0_s .. b3_s, half_s: rtl/skim_ctrl.sv's
*   therm[i], b[k], half for each frame's code, stepped at t_n.
* Bench sources as in benches/channel_sources.inc: VTGT 1.0 V through
* 10 kohm, IREF 50 nA with 1 Gohm || 2 pF; VDD steady (the start-up has its
* own row). The bolometer R_bol = 10 Mohm x 50 / ped_na from VBOL = V_DET +
* 0.5 V, V_DET read in an op with the reset on and ped_na forced into DET,
* as benches/mc_blocks.sp reads it, so the model's block figures and these
* frames carry the same pedestal. No Johnson noise on R_bol: the model has
* none, and the noise has its own row.
*
* Three 0 V sources split INT's current by block (as in mc_blocks.sp):
* i(Vmsk) the skim into the sink's output top, i(Vmdi) the detector current
* out of the DI input, i(Vmig) what the integrator takes.
*
* Echoed for model/agree.py, one line a frame:
*   frame N DOPEN_US DINT_NS VRST VINT_CLOSED VINT_OPEN VINT_END CMP CODE_SEEN HALF_SEEN
* DOPEN_US: when RSTB crosses VDD/2 rising (the switch opens), in us from
* the frame's start; VRST and VINT_CLOSED 50 ns before it; VINT_OPEN 1 us
* after it (the switch's injection done); DINT_NS: the integration time less
* 32 cycles (2.000 ms), in ns, to the reading 20 ns before STB crosses
* VDD/2, where VINT_END is read (as benches/channel.sp reads V(INT) before
* the comparator fires); CMP after
* the strobe; CODE_SEEN and HALF_SEEN decoded from the array's control pins
* at TREAD (each against VDD/2). Then
*   fig vdet_v V, and the run's cost from rusage.

.param tck=62.5u
.param tframe={35*tck}
.param nframes=8
.csparam tstop={nframes*tframe}
.csparam tckv={tck}
.csparam tframev={tframe}

Vdd VDD 0 {vdd}

* bench sources
Vtgt vtgt_s 0 1.0
Rtgt vtgt_s VTGT 10k
Iref 0 IREF 50n
Rref IREF 0 1G
Cref IREF 0 2p
* bolometer: R_bol open and Ical on for the V_DET op, then the resistor
.csparam rbolv={10meg*50/ped_na}
Vbol VBOL 0 2.3
Rbol VBOL DET 1e15
Ical 0 DET {ped_na*1n}

* the logic's reset and strobe outputs, each frame: rst_int high for cycle
* 0, strobe high for cycle 33; 5 ns edges, through 1 kohm
Vrsti rst_s 0 pulse({vdd} 0 {1*tck} 5n 5n {34*tck-5n} {tframe})
Rrsti rst_s rst_a 1k
Vstbi stb_s 0 pulse(0 {vdd} {33*tck} 5n 5n {tck-5n} {tframe})
Rstbi stb_s strobe_a 1k

* kit cells on the analog controls, as netlist/ctrl.spice has them
Xrstb rst_a 0 0 VDD VDD RSTB sky130_fd_sc_hd__inv_1
Xstb strobe_a 0 0 VDD VDD STB sky130_fd_sc_hd__buf_1
Xcbuf CMP 0 0 VDD VDD cmpo sky130_fd_sc_hd__buf_1
Rt0 therm0_s therm0_a 1k
Xtb0 therm0_a 0 0 VDD VDD TB0 sky130_fd_sc_hd__inv_1
Xt0 TB0 0 0 VDD VDD T0 sky130_fd_sc_hd__inv_1
Rt1 therm1_s therm1_a 1k
Xtb1 therm1_a 0 0 VDD VDD TB1 sky130_fd_sc_hd__inv_1
Xt1 TB1 0 0 VDD VDD T1 sky130_fd_sc_hd__inv_1
Rt2 therm2_s therm2_a 1k
Xtb2 therm2_a 0 0 VDD VDD TB2 sky130_fd_sc_hd__inv_1
Xt2 TB2 0 0 VDD VDD T2 sky130_fd_sc_hd__inv_1
Rt3 therm3_s therm3_a 1k
Xtb3 therm3_a 0 0 VDD VDD TB3 sky130_fd_sc_hd__inv_1
Xt3 TB3 0 0 VDD VDD T3 sky130_fd_sc_hd__inv_1
Rt4 therm4_s therm4_a 1k
Xtb4 therm4_a 0 0 VDD VDD TB4 sky130_fd_sc_hd__inv_1
Xt4 TB4 0 0 VDD VDD T4 sky130_fd_sc_hd__inv_1
Rt5 therm5_s therm5_a 1k
Xtb5 therm5_a 0 0 VDD VDD TB5 sky130_fd_sc_hd__inv_1
Xt5 TB5 0 0 VDD VDD T5 sky130_fd_sc_hd__inv_1
Rt6 therm6_s therm6_a 1k
Xtb6 therm6_a 0 0 VDD VDD TB6 sky130_fd_sc_hd__inv_1
Xt6 TB6 0 0 VDD VDD T6 sky130_fd_sc_hd__inv_1
Rt7 therm7_s therm7_a 1k
Xtb7 therm7_a 0 0 VDD VDD TB7 sky130_fd_sc_hd__inv_1
Xt7 TB7 0 0 VDD VDD T7 sky130_fd_sc_hd__inv_1
Rt8 therm8_s therm8_a 1k
Xtb8 therm8_a 0 0 VDD VDD TB8 sky130_fd_sc_hd__inv_1
Xt8 TB8 0 0 VDD VDD T8 sky130_fd_sc_hd__inv_1
Rt9 therm9_s therm9_a 1k
Xtb9 therm9_a 0 0 VDD VDD TB9 sky130_fd_sc_hd__inv_1
Xt9 TB9 0 0 VDD VDD T9 sky130_fd_sc_hd__inv_1
Rt10 therm10_s therm10_a 1k
Xtb10 therm10_a 0 0 VDD VDD TB10 sky130_fd_sc_hd__inv_1
Xt10 TB10 0 0 VDD VDD T10 sky130_fd_sc_hd__inv_1
Rt11 therm11_s therm11_a 1k
Xtb11 therm11_a 0 0 VDD VDD TB11 sky130_fd_sc_hd__inv_1
Xt11 TB11 0 0 VDD VDD T11 sky130_fd_sc_hd__inv_1
Rt12 therm12_s therm12_a 1k
Xtb12 therm12_a 0 0 VDD VDD TB12 sky130_fd_sc_hd__inv_1
Xt12 TB12 0 0 VDD VDD T12 sky130_fd_sc_hd__inv_1
Rt13 therm13_s therm13_a 1k
Xtb13 therm13_a 0 0 VDD VDD TB13 sky130_fd_sc_hd__inv_1
Xt13 TB13 0 0 VDD VDD T13 sky130_fd_sc_hd__inv_1
Rt14 therm14_s therm14_a 1k
Xtb14 therm14_a 0 0 VDD VDD TB14 sky130_fd_sc_hd__inv_1
Xt14 TB14 0 0 VDD VDD T14 sky130_fd_sc_hd__inv_1
Rb0 b0_s b0_a 1k
Xbb0 b0_a 0 0 VDD VDD BB0 sky130_fd_sc_hd__inv_1
Xb0 BB0 0 0 VDD VDD B0 sky130_fd_sc_hd__inv_1
Rb1 b1_s b1_a 1k
Xbb1 b1_a 0 0 VDD VDD BB1 sky130_fd_sc_hd__inv_1
Xb1 BB1 0 0 VDD VDD B1 sky130_fd_sc_hd__inv_1
Rb2 b2_s b2_a 1k
Xbb2 b2_a 0 0 VDD VDD BB2 sky130_fd_sc_hd__inv_1
Xb2 BB2 0 0 VDD VDD B2 sky130_fd_sc_hd__inv_1
Rb3 b3_s b3_a 1k
Xbb3 b3_a 0 0 VDD VDD BB3 sky130_fd_sc_hd__inv_1
Xb3 BB3 0 0 VDD VDD B3 sky130_fd_sc_hd__inv_1
Rh half_s half_a 1k
Xhalfb half_a 0 0 VDD VDD HALFB sky130_fd_sc_hd__inv_1
Xhalf HALFB 0 0 VDD VDD HALF sky130_fd_sc_hd__inv_1

* INT's current split by block (0 V sources)
Vmsk INT INTS 0
Vmdi INTD INT 0
Vmig INT INTI 0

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

* The op as benches/mc_blocks.sp runs its ops (gear, up to 500 Newton
* iterations); the transient at reltol=1e-4, steps up to 10 us, with the KLU
* solver as benches/channel.sp: at tt, 5,519 time points and 51 CPU-s (CI's
* run at commit 865d03c). Checked once on the deck's 64 kHz frames:
* reltol=1e-5 or steps up to 2 us moved no frame's end voltage by more than
* 0.012 mV.
.option method=gear reltol=1e-5 itl1=500 itl2=500 klu

.control
set num_threads=1
save v(vdd) v(int) v(vrst) v(rstb) v(stb) v(cmp) v(det) v(vtgt)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(b0) v(b1) v(b2) v(b3) v(half) i(vmsk) i(vmdi) i(vmig)

* --- V_DET: reset on, ped_na forced into DET, R_bol open
op
let vh = v(vdd)
let thr = vh/2
set thrv = $&thr
let vdet_v = v(det)
let vbolv = v(det) + 0.5
echo "fig vdet_v $&vdet_v"
alter ical dc = 0
alter rbol = $&rbolv
alter vbol dc = $&vbolv

* --- eight frames
option reltol=1e-4
tran 10u $&tstop
rusage time traniter tranpoints accept rejected

let code_seen = (v(t0) gt $thrv) + (v(t1) gt $thrv) + (v(t2) gt $thrv) + (v(t3) gt $thrv) + (v(t4) gt $thrv)
let code_seen = code_seen + (v(t5) gt $thrv) + (v(t6) gt $thrv) + (v(t7) gt $thrv) + (v(t8) gt $thrv) + (v(t9) gt $thrv)
let code_seen = code_seen + (v(t10) gt $thrv) + (v(t11) gt $thrv) + (v(t12) gt $thrv) + (v(t13) gt $thrv) + (v(t14) gt $thrv)
let code_seen = 16*code_seen + (v(b0) gt $thrv) + 2*(v(b1) gt $thrv) + 4*(v(b2) gt $thrv) + 8*(v(b3) gt $thrv)
let half_seen = v(half) gt $thrv
let cmpv = v(cmp) gt $thrv
foreach n 1 2 3 4 5 6 7 8
  meas tran topen when v(rstb)=$thrv rise=$n
  meas tran tstb when v(stb)=$thrv rise=$n
  let tpre = topen - 50n
  let tpost = topen + 1u
  let tread = tstb - 20n
  let tdec = tstb + 1.5*tckv
  meas tran fvrst find v(vrst) at=$&tpre
  meas tran fvic find v(int) at=$&tpre
  meas tran fvio find v(int) at=$&tpost
  meas tran fvend find v(int) at=$&tread
  meas tran fcmp find cmpv at=$&tdec
  meas tran fcode find code_seen at=$&tread
  meas tran fhalf find half_seen at=$&tread
  let t0 = ($n - 1) * tframev
  let dopen_us = (topen - t0) * 1e6
  let dint_ns = (tread - topen - 32*tckv) * 1e9
  echo "frame $n $&dopen_us $&dint_ns $&fvrst $&fvic $&fvio $&fvend $&fcmp $&fcode $&fhalf"
end
.endc
.end
