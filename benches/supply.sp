supply: the channel's VDD current averaged over one run frame, from a transient
* The whole channel (netlist/channel.spice) from power-up at code 128 with the
* half-LSB leg on, no search: the second frame after RST_N, from the edge that
* closes its reset switch to the next frame's, is averaged (the first lets the
* start-up, the reset reference and the followers settle). The bolometer and the reference come from bench
* sources, not from VDD, as in use; the logic's Icarus model draws nothing,
* while the kit cells between it and the analog blocks do.

.include ../netlist/channel.spice

.param ped_na=50
.param rbol={10meg*50/ped_na}
.param tck=15.625u
.param trel=150u
.param tcal=140u

Vdd VDD 0 pwl(0 0 10u {vdd})

Vtgt vtgt_s 0 1.0
Rtgt vtgt_s VTGT 10k
Iref 0 IREF pwl(0 0 10u 50n)
Rref IREF 0 1G
Cref IREF 0 2p
Vclk clk_s 0 pulse(0 {vdd} 20u 5n 5n {tck/2-5n} {tck})
Rclk clk_s CLK 1k
Vrst rst_s 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
Rrst rst_s RST_N 1k
Vtrim TRIM 0 0

* Bolometer on a rail set to V_DET + 0.5 V during power-up (as in the channel bench).
Bsense det_copy 0 V=v(DET)
Scal det_copy vhold cal 0 sw_cal
Vcal cal 0 pwl(0 1 {tcal} 1 {tcal+1u} 0)
.model sw_cal sw vt=0.5 ron=1k roff=1e16
Chold vhold 0 1n
Bbol vbol 0 V=v(vhold)+0.5
Rbol vbol DET {rbol}

Xch DET VTGT IREF CLK RST_N TRIM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 DONE VDD 0 channel

.control
set num_threads=1
save v(xch.rstb) i(vdd)
tran 10u 4.5m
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
