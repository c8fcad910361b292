channel: the whole channel from power-up trims one pedestal and runs one frame
* Every analog block at transistor level, the trim logic in Icarus through
* d_cosim, kit cells on every analog control (netlist/channel.spice).
*
* Sequence: VDD ramps in 10 us with RST_N low (the integrator held in reset,
* the sink starting up); RST_N rises at 150 us; the logic runs one frame at
* code 128; TRIM rises at 1.2 ms, inside it, and is held high to the end (a
* user who holds TRIM until DONE: one search, not two); eight search frames
* follow, DONE rises, and the first run frame's V(INT) at the strobe, 2.000 ms
* after its reset opened (read just before the comparator fires), is the
* result. error_mv = |V(INT) - 1.0 V| there. Frames of 35 cycles of the
* 16 kHz clock (2.1875 ms): the tenth strobe comes at 21.98 ms.
* The sources, the supply ramp and the bolometer (with its rail read from
* V_DET during power-up): benches/channel_sources.inc.

.include ../netlist/channel.spice

.include channel_sources.inc
.param ttrim=1.2m
Vtrim trim_s 0 pwl(0 0 {ttrim} 0 {ttrim+5n} {vdd})
Rtrim trim_s TRIM 1k

Xch DET VTGT IREF CLK RST_N TRIM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 DONE VDD 0 channel

* Simulator: the KLU solver, here in the deck and not in [spice] options (KLU
* breaks .noise, which other benches of the configuration run): the same time
* points and V(INT) at every strobe within 0.01 mV as the default solver, with
* 22 to 31% less CPU. Not used: bypass=1 (V(INT) moved 61 mV in frame 4 and
* the search ended one code off) and chgtol=1e-12 (the comparator decided
* wrong 22 mV from the target); review finding F1.
* Integration by gear, not ngspice's trapezoidal default: a trapezoidal run
* at slow_cold, 45 nA stepped 20 ns across the latch's ~15 ns regeneration
* and landed on the other stable state (CMP = 1, code 96, 927 mV of error),
* with the strobe inverter's output ringing +-13 mV from step to step,
* trapezoidal's mark; gear decided right at +1.4% time points (review F2;
* the design failures record it).
.option klu method=gear
* times for the control section: the clock's period and the supply
.csparam tckv={tck}
.csparam vddv={vdd}

.control
set num_threads=1
save v(xch.int) v(xch.stb) v(xch.cmp) v(det) v(vhold) v(done) v(vdd) v(vtgt)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
* Progress while it runs: the transient pauses at each strobe and again
* 1.5 cycles later, once CMP holds the decision, prints that frame's line
* ("progress frame N ...", for the main job to show) and resumes. ngspice
* reports the first pause as "Too many iterations without convergence" and
* goes on. A pause moves the time steps a little (the README's CPU ledger
* sets a run with pauses beside one without). The figures below come from
* the whole run, after the last pause.
stop when v(xch.stb) > 0.8
tran 10u 22.1m
let nprog = 1
while nprog <= 10
  delete all
  meas tran p_ts when v(xch.stb)=0.8 rise=$&nprog
  let p_tdec = p_ts + 1.5 * tckv
  stop when time > $&p_tdec
  resume
  let p_half = vddv / 2
  let p_code = (v(code0) gt p_half) + 2*(v(code1) gt p_half) + 4*(v(code2) gt p_half) + 8*(v(code3) gt p_half)
  let p_code = p_code + 16*(v(code4) gt p_half) + 32*(v(code5) gt p_half) + 64*(v(code6) gt p_half) + 128*(v(code7) gt p_half)
  let p_tpre = p_ts - 20n
  meas tran p_fcode find p_code at=$&p_ts
  meas tran p_fvint find v(xch.int) at=$&p_tpre
  meas tran p_fcmp find v(xch.cmp) at=$&p_tdec
  let p_cmp = p_fcmp gt 0.8
  echo "progress frame $&nprog code $&p_fcode vint $&p_fvint cmp $&p_cmp t $&p_ts"
  let nprog = nprog + 1
  delete all
  stop when v(xch.stb) > 0.8
  resume
end
* The run's cost in the log: CPU time, Newton iterations and time points.
rusage time traniter tranpoints accept rejected

* The code on the pins as a number, from each pin against half the supply.
let half = v(vdd) / 2
let code = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half)
let code = code + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half)
let vsd = v(det) - v(xch.int)
* Logic levels against 0.8 V, under half of the lowest supply (1.62 V).
let cmpv = v(xch.cmp) gt 0.8

meas tran vdet_v find v(vhold) at=200u
meas tran vsd_max_v max vsd from=200u to=22.1m
* The largest V(DET) and V(INT) over the run, from the held bias rail (200 us)
* to the end: the input's and the integrating node's headroom (finding F6).
meas tran vdet_max_v max v(det) from=200u to=22.1m
meas tran vint_max_v max v(xch.int) from=200u to=22.1m
* The strobes' kick on the target line VTGT (shared by a row's columns):
* its largest dip under the bench's 1.0 V over the run (review F3).
meas tran vtgt_min_v min v(vtgt) from=200u to=22.1m
let vtgt_dip_mv = (1.0 - vtgt_min_v) * 1000
echo "vtgt_dip_mv = $&vtgt_dip_mv"
meas tran t_done when v(done)=0.8 rise=1

* Each frame's strobe: the code it ran, V(INT) at the strobe, CMP after it.
* V(INT) is read 20 ns before STB crosses 0.8 V: once the StrongARM fires,
* it kicks INT up by ~1.6 mV for ~60 ns through the signal follower, and a
* reading at the crossing itself landed on that spike or not with the time
* step (frame 8 at tt moved by 1.6 mV between two clock sources).
foreach n 1 2 3 4 5 6 7 8 9 10
  meas tran ts when v(xch.stb)=0.8 rise=$n
  let tdec = ts + 1.5 * tckv
  let tpre = ts - 20n
  meas tran fcode find code at=$&ts
  meas tran fvint find v(xch.int) at=$&tpre
  meas tran fcmp find cmpv at=$&tdec
  echo "frame$n: code $&fcode vint $&fvint cmp $&fcmp t $&ts"
end

* The run frame is the tenth: the first after DONE.
let late = ts - t_done
if (late < 0) | (late > 2.2m)
  echo "error: the tenth strobe is not the first run frame's (it is $&late s after DONE)"
end
let error_mv = abs(fvint - 1.0) * 1000
let code_final = fcode
echo "code_final = $&code_final"
echo "vint_end_v = $&fvint"
echo "error_mv = $&error_mv"
.endc
.end
