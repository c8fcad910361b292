skim_noise: noise of the skim current (sink + array) into INT held at 1.0 V, for the unit-size check
* Review F8: before the array is drawn, one .noise run of the skim path at
* fast_hot says whether today's 80.9 um2 units leave at least 10% under the
* 5 mV noise row. The skim is read as every device's part: INT is held by
* Vint, whose current drives a 1 ohm current-controlled source Hout, and
* .noise takes V(hout) (1 V = 1 A of skim). Code 214 with the half-LSB on is
* the trimmed code for a 55 nA pedestal (skim 55.4 nA). ngspice's default
* solver (KLU breaks .noise).
* The bench's 50 nA reference is noiseless in ngspice: its 2qI is added
* through the simulated transfer from IREF to the skim (an AC run with 1 A
* into D), by scripts/skim_noise.py, which also integrates each PSD through
* the 2 ms window from 0.01 Hz (post script of this bench).
* The whole INT node's capacitance C (the MIM and every device and wire on
* INT: the DI input, the reset switch, the signal follower, the output top)
* is measured on a second copy of the node (circuit B below, INTB held at
* 1.0 V with 1 V of AC): C = Im(I) / (2 pi f) at 100 Hz. Circuit B shares
* only the ideal supply with circuit A, so it adds nothing to A's noise.
* Writes skim_noise_psd.txt (f, S_skim in A^2/Hz), skim_noise_ref.txt
* (f, |H_ref|) and skim_noise_cint.txt (f, C in F) in the run folder; prints
* skim_na and cint_pf.

.include ../netlist/skim_sink.spice
.include ../netlist/mirror_array.spice
.include ../netlist/wireload.spice
.include code_drive.inc
.include ../netlist/di_input.spice
.include ../netlist/integrator.spice

.param code=214

Vdd VDD 0 {vdd}

* The reference: 50 nA with 1 Gohm || 2 pF, into D (AC 1 for the transfer).
Iref 0 IREF dc 50n ac 1
Rref IREF 0 1G
Cref IREF 0 2p

* INT held at 1.0 V; its current read as a voltage.
Vint INT int_h 1.0
Hout hout 0 Vint 1
Rhout hout 0 1meg
Vgnd int_h 0 0

Vcode codev 0 {code}
Vhsel hsel 0 1
Xdrv codev hsel VDD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB code_drive

Xsink INT SUMX DUMPX REFX IREF VG VDD 0 skim_sink
Xarr VG REFX SUMX DUMPX T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14
+ B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB IAUX 0 mirror_array

* Stands for the bias block's input: its PMOS diode on the aux leg.
XMaux IAUX IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* --- circuit B: the whole INT node, for its capacitance
VintB INTB 0 1.0 ac 1
IrefB 0 IREFB 50n
RrefB IREFB 0 1G
CrefB IREFB 0 2p
XsinkB INTB SUMXB DUMPXB REFXB IREFB VGB VDD 0 skim_sink
XarrB VGB REFXB SUMXB DUMPXB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14
+ B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB IAUXB 0 mirror_array
XMauxB IAUXB IAUXB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* the DI input with a bolometer of 10 Mohm x 50/55 from a 2.3 V rail (about
* 55 nA: V_DET is 1.69-1.87 V over the corners; the DI's capacitance at INT
* is its drain junction and overlap, which DET hardly moves)
XdiB DETB INTB VTGTB di_input
VbolB vbolb 0 2.3
RbolB vbolb DETB 9.09meg
VtgtB vtgtb_s 0 1.0
RtgtB vtgtb_s VTGTB 10k
* the integrator: reset switch off, followers biased, VRST from 1.4 V
VrstB VRSTB 0 1.4
VrstbB RSTBB 0 {vdd}
IbsfB VDD IBSFB 0.25u
XintB INTB VOSB VTGTB VORB VRSTB RSTBB IBSFB VDD 0 integrator
XwfB DETB INTB VOSB VORB VTGTB VRSTB RSTBB STBB CMPB 0 wl_front
RstbB STBB 0 1G
RcmpB CMPB 0 1G

.control
set num_threads=1
op
let skim_na = -i(vint) * 1e9
echo "skim_na = $&skim_na"
ac dec 10 0.01 1meg
let href = mag(v(hout))
wrdata skim_noise_ref.txt href
let cint = -imag(i(vintb)) / (2 * pi * frequency)
wrdata skim_noise_cint.txt cint
meas ac cint_f find cint at=100
let cint_pf = cint_f * 1e12
echo "cint_pf = $&cint_pf"
noise v(hout) Iref dec 10 0.01 1meg
setplot noise1
let s_skim = onoise_spectrum * onoise_spectrum
wrdata skim_noise_psd.txt s_skim
.endc
.end
