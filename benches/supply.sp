supply: the channel's VDD current averaged over one run frame, from a transient
* The whole channel (netlist/channel.spice) from power-up at code 128 with the
* half-LSB leg on, no search: the second frame after RST_N, from the edge that
* closes its reset switch to the next frame's, is averaged (the first lets the
* start-up, the reset reference and the followers settle). The bolometer and
* the reference come from bench sources, not from VDD, as in use (the channel
* bench's, benches/channel_sources.inc); the logic's Icarus model draws
* nothing, while the kit cells between it and the analog blocks do.

.include ../netlist/channel.spice

.include channel_sources.inc
Vtrim TRIM 0 0

Xch DET VTGT IREF CLK RST_N TRIM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 DONE VDD 0 channel

* Simulator: the KLU solver, as in the channel bench (in the deck: KLU breaks
* .noise, which other benches of the configuration run): at tt, 4,855 time
* points and 64 s of analysis with the 16 kHz clock (CI's run at commit
* 865d03c), idd_ua 3.1717 uA (3.17 uA with the 64 kHz clock, CI's run at
* commit 7b53daf).
.option klu

.control
set num_threads=1
save v(xch.rstb) i(vdd)
tran 10u 4.7m
* The run's cost in the log: CPU time, Newton iterations and time points.
rusage time traniter tranpoints accept rejected
* Frames start where RSTB falls (the reset switch closes); RSTB is low from
* power-up until the first frame's reset ends, so its first fall starts the
* second frame.
meas tran t3 when v(xch.rstb)=0.8 fall=1
meas tran t4 when v(xch.rstb)=0.8 fall=2
let idd = -i(vdd)
meas tran idd_avg avg idd from=$&t3 to=$&t4
let idd_ua = idd_avg * 1e6
let frame_us = (t4 - t3) * 1e6
echo "frame_us = $&frame_us"
echo "idd_ua = $&idd_ua"
.endc
.end
