noise: .noise of the skim path and of the input at INT, and of the reset level, for the output-noise model
* Row output_noise (noise.total_mv <= 5 mV at every corner), on the model:
* this deck runs ngspice's .noise on transistors at the corner (the extracted
* skim_sink and mirror_array where they are drawn) and writes the PSDs;
* model/noise.py (this bench's post) integrates them through the 2 ms window.
* ngspice's default solver: KLU breaks .noise, so none is set here.
*
* Circuit A, the integrating node in its run frame: INT held at 1.0 V (the
* target) by Vint; the current out of INT through Vint drives the 1 ohm
* current-controlled source Hout, and .noise takes V(hout) (1 V = 1 A at
* INT), so every device's part is kept, each under its own instance path.
* On INT: the skim (Xsink and Xarr, the drawn cells, at the trimmed code,
* the half-LSB on), the DI input Xdi with its bolometer (Rbol = 10 Mohm x
* 50/ped from VBOL, Johnson noise at the corner's temperature in .noise), the
* target VTGT from 1.0 V through its 10 kohm (Rtgt) and the integrator Xint
* (C_int, the reset switch off, the signal follower's gate); each block
* brings its own wiring where it is drawn.
* The reference: the bench's 50 nA with 1 Gohm || 2 pF into D (IREF). The
* current source is noiseless in ngspice: the model adds its 2qI through the
* transfer |H_ref| from D to the skim, from the AC run below (Iref ac 1).
*
* The pedestal is the worst one, 55 nA (R_bol = 9.09 Mohm): the largest skim
* and so the most shot noise. VBOL = V_DET + 0.5 V, from three passes of the
* operating point (V_DET moves by n U_T ln of the current of the guess).
*
* The code is not fixed here: the deck finds the trimmed code at the corner
* as the channel's search does. It measures the whole INT node's capacitance
* C (every device and wire on INT with the MIM: -Im I(Vint) / (2 pi f) at
* 100 Hz with 1 V of AC on Vint), then runs the SAR on the operating point
* with the half-LSB off, keeping a trial bit while the end level
* V_RST - (I_skim - I_det) T / C stays above the 1.0 V target, with V_RST the
* reset reference's own level (circuit R) and I_det the bolometer current.
* The search's code with the half-LSB on is the run frame's trimmed code;
* the leg, about 0.4 LSB on the drawn array, lowers the kept code's end
* level by about 0.4 step, so the run frame ends between about 0.4 step
* below and 0.6 step above the target. The code is printed as `code`. The
* skim is nominally 42 + code/16 + 1/32 nA times the array's ratio to
* IREF, and the search
* makes it ~55 nA + 0.40 V x C / 2 ms: runs for commit 7b53daf (extracted core)
* found 224 at tt, 227 at slow_cold, 220 at fast_hot, inside the 214-228
* that a 55 nA pedestal needs over the corners. INT held at 1.0 V sets the skim of the
* frame's end; over the frame INT runs 1.4 -> 1.0 V, which moves the skim
* by the flatness row's < 250 pA, 0.5% of the current, 0.2% of its shot noise.
*
* Circuit R, the reset level: the reset reference (reset_ref) with the bias
* block from a 10 nA aux-leg stand-in (as in the resetref bench), VTGT_R
* from 1.0 V through its own 10 kohm, and a second integrator with its reset
* switch on, so VRST_R drives its node INT_R as in a reset. .noise of
* V(INT_R) is the reset level's noise that the switch samples; the model
* takes out the switch's own part (counted as kT/C of the whole INT node)
* and keeps the OTA's, its divider's, its bias's and VTGT_R's 10 kohm (the
* 'vrst' part). Circuit R
* shares only the ideal supply with circuit A, so it adds nothing to A's
* noise, and A nothing to R's.
*
* Writes in the run folder (model/noise.py reads them):
*   noise_op.txt      key value lines: cint (F, at the trimmed code), code,
*                     i_skim, i_det (A), vrst, vdet, vbol (V), rbol (ohm),
*                     iref (A, the bench reference's DC value)
*   noise_ac.txt      f, |H_ref| (A/A, D to the skim at INT), |G| (A/V, the
*                     gate line VG to the skim at INT): wrdata columns
*   noise_int.raw     ASCII raw of the .noise spectra of V(hout) (circuit A):
*                     onoise_spectrum and each generator's part, V/sqrt(Hz)
*   noise_vg.raw      the same for V(VG): the model uses it to tell the
*                     reference side's parts (which reach INT only through
*                     the gate line) from the output legs' own
*   noise_rst.raw     the same for V(INT_R) (circuit R), 0.01 Hz to 1 GHz
* and prints code, skim_na, det_na, vrst_v and cint_pf.
*
* One ngspice thread; about 25 CPU-seconds a corner on this machine (three
* .noise sweeps, twelve operating points, three AC runs).

.include ../netlist/skim_sink.spice
.include ../netlist/mirror_array.spice
.include ../netlist/di_input.spice
.include ../netlist/integrator.spice
.include ../netlist/reset_ref.spice
.include ../netlist/bias.spice
.include code_drive.inc

.param ped_na=55
.param rbol={10meg*50/ped_na}

Vdd VDD 0 {vdd}

* ---------------------------------------------------------------- circuit A
* the reference: 50 nA with 1 Gohm || 2 pF into D
Iref 0 IREF dc 50n ac 1
Rref IREF 0 1G
Cref IREF 0 2p

* INT held at 1.0 V; the current out of INT read as a voltage (1 ohm)
Vint INT int_h dc 1.0 ac 0
Vgnd int_h 0 0
Hout hout 0 Vint 1
Rhout hout 0 1meg

* the array's controls (bench stand-in for the kit inverters, 1 kohm each)
Vcode codev 0 128
Vhsel hsel 0 0
Xdrv codev hsel VDD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB code_drive

* the skim: sink tops, gate-line follower and start-up, and the array
Xsink INT SUMX DUMPX REFX IREF VG VDD 0 skim_sink
Xarr VG REFX SUMX DUMPX T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14
+ B0 B1 B2 B3 BB0 BB1 BB2 BB3 HALF HALFB IAUX 0 mirror_array
* stands for the bias block's input on the aux leg: its PMOS diode
XMaux IAUX IAUX VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* the input: bolometer from VBOL, the DI, the target through 10 kohm
Vbol VBOL 0 2.3
Rbol VBOL DET {rbol}
Xdi DET INT VTGT di_input
Vtgt vtgt_s 0 1.0
Rtgt vtgt_s VTGT 10k

* the integrator on INT in the integration: reset switch off (RSTB at VDD),
* followers biased from IBSF (0.25 uA, a bench stand-in for the bias block)
Vrstb RSTB 0 {vdd}
Vrsta VRST 0 1.4
Ibsf VDD IBSF 0.25u
Xint INT VOS VTGT VOR VRST RSTB IBSF VDD 0 integrator

* ---------------------------------------------------------------- circuit R
Vtgtr vtgtr_s 0 dc 1.0 ac 1
Rtgtr vtgtr_s VTGT_R 10k
Iauxr IAUX_R 0 10n
Rauxr IAUX_R 0 1G
XbiasR IAUX_R IBSF_R IBOTA_R VDD 0 bias
XrefR VTGT_R VRST_R FB_R FB_R IBOTA_R VDD 0 reset_ref
* reset on: RSTB_R low, the switch joins INT_R to VRST_R
VrstbR RSTB_R 0 0
XintR INT_R VOS_R VTGT_R VOR_R VRST_R RSTB_R IBSF_R VDD 0 integrator

.control
set num_threads=1
set filetype=ascii
set tper = 2e-3

* --- 1: the bolometer rail, VBOL = V_DET + 0.5 V (three passes)
set kk = 0
while $kk < 3
  op
  let vb = v(det) + 0.5
  set vbs = $&vb
  alter vbol dc = $vbs
  let kn = $kk + 1
  set kk = $&kn
end

* --- 2: the whole INT node's capacitance at code 128
alter @vint[acmag] = 1
alter @iref[acmag] = 0
ac lin 1 100 100
let cx = -imag(i(vint)) / (2 * pi * 100)
set cint = $&cx

* --- 3: the search, half-LSB off: keep a trial bit while INT would end
* above the target, V_RST - (I_skim - I_det) T / C > V_TGT
set code = 0
set bitv = 128
while $bitv >= 1
  let trial = $code + $bitv
  set trials = $&trial
  alter vcode dc = $trials
  op
  let idet = -i(vbol)
  let iskim = idet - i(vint)
  let vend = v(vrst_r) - (iskim - idet) * $tper / $cint
  if vend > v(vtgt)
    set code = $trials
  end
  let bn = $bitv / 2
  set bitv = $&bn
end

* --- 4: the run frame: the trimmed code with the half-LSB on
alter vcode dc = $code
alter vhsel dc = 1
op
let idet = -i(vbol)
let iskim = idet - i(vint)
let skim_na = iskim * 1e9
let det_na = idet * 1e9
let vrst_v = v(vrst_r)
let vdet_v = v(det)
set iskims = $&iskim
set idets = $&idet
set vrsts = $&vrst_v
set vdets = $&vdet_v
echo "code = $code"
echo "skim_na = $&skim_na"
echo "det_na = $&det_na"
echo "vrst_v = $&vrst_v"

* the node's capacitance again, at the trimmed code
ac lin 1 100 100
let cx = -imag(i(vint)) / (2 * pi * 100)
set cint = $&cx
let cint_pf = cx * 1e12
echo "cint_pf = $&cint_pf"

echo "cint $cint" > noise_op.txt
echo "code $code" >> noise_op.txt
echo "i_skim $iskims" >> noise_op.txt
echo "i_det $idets" >> noise_op.txt
echo "vrst $vrsts" >> noise_op.txt
echo "vdet $vdets" >> noise_op.txt
echo "vbol $vbs" >> noise_op.txt
let rb = @rbol[resistance]
let irf = @iref[dc]
echo "iref $&irf" >> noise_op.txt
echo "rbol $&rb" >> noise_op.txt

* --- 5: the reference's transfer from D to the skim, and the gate line's
alter @vint[acmag] = 0
alter @iref[acmag] = 1
ac dec 10 0.01 1meg
let href = mag(v(hout))
let gvg = mag(v(hout) / v(vg))
wrdata noise_ac.txt href gvg

* --- 6: .noise at INT, at VG, and of the reset level
noise v(hout) Iref dec 10 0.01 1meg 1
setplot previous
write noise_int.raw
noise v(vg) Iref dec 10 0.01 1meg 1
setplot previous
write noise_vg.raw
noise v(int_r) Vtgtr dec 10 0.01 1g 1
setplot previous
write noise_rst.raw
.endc
.end
