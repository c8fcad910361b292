* channel_sources: the bench around the whole channel (benches channel and
* supply): supply ramp, target, reference, clock, RST_N and the bolometer.
* Each signal reaches the IP through its real source impedance: VTGT through
* 10 kohm, IREF as 50 nA with 1 Gohm || 2 pF, CLK and RST_N with 5 ns edges
* through 1 kohm. VDD ramps from 0 in 10 us; RST_N rises at trel.
*
* The bolometer: R_bol = 10 Mohm x 50 nA / ped from the bias rail VBOL to DET,
* with VBOL = V_DET + 0.5 V so that it carries the pedestal. The bench reads
* V_DET during power-up (RST_N low, the logic idle): a sample of V(DET) sets
* the rail until 140 us and is held from then on, so the run has a plain
* resistor on a fixed rail. (A second transient after `reset` is not possible
* here: d_cosim keeps its Verilog time across it.) Johnson noise of R_bol in
* series, seeded trrandom sized from 4kTR: sigma = sqrt(2 k T R / t_s) for a
* new sample every t_s = 10 us (white to 50 kHz, far above the 2 ms sinc),
* its steps offset from the clock's edges (a step on an edge stopped the run
* with 'timestep too small'). Its steps are source breakpoints: 14% of the
* time points but 5% of the Newton iterations (first 3 ms at tt, PULSE clock);
* kept, since a noise without them would be another realization.

.param ped_na=50
.param rbol={10meg*50/ped_na}
.param tbol=300
.param tnoise=10u
.param tdnoise=1.234u
.param sig_n={sqrt(2*1.380649e-23*tbol*rbol/tnoise)}
.param tck=62.5u
.param tclk0=40u
.param trel=150u
.param tcal=140u

Vdd VDD 0 pwl(0 0 10u {vdd})

* Bench sources, each through its real source impedance.
Vtgt vtgt_s 0 1.0
Rtgt vtgt_s VTGT 10k
Iref 0 IREF pwl(0 0 10u 50n)
Rref IREF 0 1G
Cref IREF 0 2p
* CLK, 16 kHz: the edges of pulse(0 vdd tclk0 5n 5n tck/2-5n tck), 5 ns
* linear ramps, the first rising edge starting at tclk0 = 40 us, high from
* the start of a rising edge to the start of the falling one (tck/2), made
* by XSPICE's square code model. ngspice lands on the corners of its edges
* as XSPICE (temporary) breakpoints, which do not cut the next step to a
* tenth as a source's breakpoint does (a PULSE cost ~20 time points an edge;
* review finding F1).
* Its frequency comes from clk_f: ~0 until tclk0 - tck/2, then 1/tck, so that
* its phase puts the first rising edge at tclk0.
Vclkf clk_f 0 pwl(0 0 {tclk0-tck/2} 0 {tclk0-tck/2+1p} 1)
Aclk clk_f clk_s clk_osc
.model clk_osc square(cntl_array=[0 1] freq_array=[1e-3 {1/tck}] out_low=0 out_high={vdd}
+ duty_cycle=0.5 rise_time=5n fall_time=5n)
Rclk clk_s CLK 1k
Vrst rst_s 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
Rrst rst_s RST_N 1k

* Bolometer bias rail: tracks V(DET) + 0.5 V until tcal, then holds.
Bsense det_copy 0 V=v(DET)
Scal det_copy vhold cal 0 sw_cal
Vcal cal 0 pwl(0 1 {tcal} 1 {tcal+1u} 0)
.model sw_cal sw vt=0.5 ron=1k roff=1e16
Chold vhold 0 1n
Bbol vbol 0 V=v(vhold)+0.5
Vjn vbol vbol_n dc 0 trrandom(2 {tnoise} {tdnoise} {sig_n} 0)
Rbol vbol_n DET {rbol}
