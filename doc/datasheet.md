# trope-skim datasheet: trimmed pedestal-skimming readout channel

One column of an uncooled long-wave infrared microbolometer readout on
SkyWater SKY130 (sky130A), for 1.62 to 1.98 V and 0 to 70 C. The channel
integrates a bolometer's current for 2 ms on a 2 pF MIM node and removes its
~50 nA bias pedestal with a trimmed current sink, so that only the signal
moves the node. A built-in successive-approximation search trims the skim in
eight 2 ms frames on a shuttered pixel and returns the code on pins.

The figures with every block drawn and extracted are the README's
(section Results: `.ci/run` on a clean clone at commit 07de5eb, SIGNOFF
PASS on signoff/channel.toml, signoff/front_end.toml and
signoff/skim_core.toml), with the sections "Driving VTGT in a row" and
"Areas" below. The table of characteristics further down is still the one
of commit 865d03c, when only the skimming core (skim_sink, mirror_array)
was drawn and the other blocks were schematics with estimated wire loads;
it is not yet rewritten for the drawn column. Corners: tt (1.8 V, 27 C);
slow_cold (ss, 1.62 V, 0 C, resistors and capacitors high); fast_hot (ff,
1.98 V, 70 C, resistors and capacitors low).

## Driving VTGT in a row

VTGT is each column's target and the gate of its direct-injection input,
so a row's VTGT driver sees every column's DI gate and every column's
strobe. From the CI run at 07de5eb (benches frontend and comparator of
signoff/front_end.toml, every cell extracted):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| DI gate's capacitance on VTGT at 1 kHz, DET on its bolometer (pF a column) | 0.237 | 0.239 | 0.238 |
| charge a strobe's rise draws from VTGT, within 1 us (fC) | 24.8 | 15.8 | 15.1 |
| charge a strobe's fall draws from VTGT, within 1 us (fC; as much flows back) | 64.1 | 44.4 | 84.5 |
| VTGT's dip at the fall, 10 kohm source, no DI gate (mV) | 343 | 225 | 456 |
| VTGT's largest dip in the channel, over a run (mV) | 172-182 | 109-118 | 218-234 |

The net charge of a strobe is under 1 fC: a strobe leaves no charge on the
line, but its fall moves 44-85 fC each way within ~10 ns, after the
decision. A softer fall was tried and taken back (doc/failures.md).

## Areas

| cell | di_input | skim_sink | mirror_array | integrator | strongarm | reset_ref | bias | column |
|---|---|---|---|---|---|---|---|---|
| area (um2, signoff's CELL.area_um2) | 1,383 | 6,978 | 35,590 | 1,487 | 1,778 | 14,336 | 555 | 62,108 |

## Blocks

- Direct-injection input (di_input): pfet_01v8, gate on VTGT, its own
  n-well on DET.
- Skimming sink (skim_sink, drawn): three subthreshold self-biased cascode
  tops (output, dump, reference) on a buffered gate line, with its
  start-up.
- Mirror array (mirror_array, drawn): 133 identical nfet_01v8 units (each
  a chain of three 1.42/19 um pieces, 80.9 um2) in a common-centroid grid
  with a dummy ring: reference 50, fixed 42, 15 unary 1 nA legs, a 16-unit
  M-2M divider of one unit's 1 nA for 500 / 250 / 125 / 62.5 pA and the
  31.25 pA half-LSB, and 10 aux units for the bias.
- Integrator: C_int 2 pF (two cap_mim_m3_1 plates), PMOS reset switch to
  VRST, matched nfet_01v8_lvt source followers on INT and on VTGT.
- Reset reference (reset_ref): two-stage Miller OTA, VRST = 1.4 x VTGT.
- StrongARM comparator with a NOR SR latch.
- skim_ctrl (rtl/skim_ctrl.sv): frame sequencer and SAR, synthesisable
  SystemVerilog, routed by the kit's stock OpenROAD flow (sky130hd).

## Pins

| pin | kind | level | note |
|---|---|---|---|
| DET | analog in | 1.69-1.92 V in use | bolometer node; the bolometer returns to its bias rail |
| VTGT | analog in | 1.0 V | the target and the DI's gate; drive through <= 10 kohm, quiet below 500 Hz; each strobe kicks it (below) |
| IREF | analog in (current) | 50 nA into the pin | the skim's reference; the pin sits at 0.34-0.61 V (D) |
| CLK | digital in | 0 / VDD | 16 kHz frame clock (62.5 us) |
| RST_N | digital in | 0 / VDD | asynchronous assert, released on a clock edge |
| TRIM | digital in | 0 / VDD | a rising edge asks for a search; ignored during one |
| CODE[7:0] | digital out | 0 / VDD | the trim code |
| DONE | digital out | 0 / VDD | 1 from the end of a search until the next TRIM edge |
| VDD, VSS | supply | 1.62-1.98 V | |

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDD | 1.62 V | 1.8 V | 1.98 V |
| temperature | 0 C | 27 C | 70 C |
| bolometer | | 10 Mohm x 50 nA / pedestal | |
| pedestal | 45 nA | 50 nA | 55 nA |
| VTGT | | 1.0 V | |
| IREF | | 50 nA (1 Gohm, 2 pF at the bench) | |
| CLK | | 16 kHz (62.5 us) | |

## Timing

Frame: 35 cycles of the 16 kHz clock, 2.1875 ms.

| cycle | phase | what happens |
|---|---|---|
| 0 | reset (62.5 us) | the reset switch is closed and INT settles on VRST; the frame's code is applied at the cycle's start and settles here |
| 1-32 | integrate (2.000 ms) | the switch is open: INT integrates the detector current less the skim |
| 33 | strobe | the StrongARM compares the followers' outputs at STB's rise; its SR latch keeps the decision on CMP |
| 34 | decide | the SAR takes CMP at the clock edge that ends the cycle, which is the frame boundary |

The code register changes only at a frame boundary, so the array's
controls move only while the reset switch is closed.

RST_N asserts every register at once (reset switch closed, code 128,
half-LSB on, DONE low) and is released on the second clock edge after it
rises; frames then run at code 128 with the half-LSB leg on.

TRIM is synchronised (three flip-flops). Its rising edge outside a search
clears DONE at once and is latched until the next frame boundary, where
eight search frames start, MSB first, with the half-LSB leg off: a trial
bit is kept when CMP = 1 (INT ended above the target: too little skim).
Edges during a search are ignored, and a new search needs TRIM low and a
new rising edge, so a user who holds TRIM until DONE gets one search and a
re-trim raised and dropped within a frame is never lost. A TRIM held high
through RST_N asks for nothing. DONE rises at the boundary after the eighth
search frame, when the kept code is applied with the half-LSB leg on. The
search keeps the largest code whose frame ends above the target, so that
code's frame ends between the target and one step above it; the half-LSB
leg (about 0.4 LSB on the drawn array) then lowers the run frame's end
voltage by about 0.4 step, so it ends between about 0.4 step below and 0.6
step above the target, plus the comparator's offset. The largest error
after trim was 30.1 mV (fast_hot, 50 nA; extracted, bench channel, in the
CI run named at the top).

A search takes 17.5 ms (eight frames) after its boundary; from power-up
with TRIM at 1.2 ms, DONE rose at 19.92 ms at every corner and pedestal
(bench channel, in the CI run named at the top).

## Characteristics

min / typ / max are over the three corners (typ is tt); each names its run.

| characteristic | min | typ | max | unit | from |
|---|---|---|---|---|---|
| error after trim, 45 / 50 / 55 nA (row <= 100 mV, stretch <= 50) | 1.8 | 15.0 (50 nA) | 16.5 | mV | extracted, bench channel, 9 runs |
| final code, 45 / 50 / 55 nA | 59 / 140 / 221 | 62 / 143 / 225 | 65 / 146 / 228 | | extracted, bench channel |
| error after trim, 50 mismatch samples at slow_cold (row: >= 48 within 100 mV) | 50 of 50 within; median 8.9 | | 31.2 | mV | model, mc_trim |
| skim change over INT = 0.6-1.4 V at 50 nA (row <= 250 pA) | 31.3 | 39.0 | 44.6 | pA | extracted, sink_flat |
| skim output resistance at code 128 | 18.5 | 21.1 | 26.3 | Gohm | extracted, sink_flat |
| skim at code 0 / code 255, half-LSB off (rows <= 44.85 / >= 56.0 nA) | 41.55 / 57.20 | 41.65 / 57.35 | 41.78 / 57.53 | nA | extracted array, codesweep (skim_core) |
| trim step (LSB), half-LSB off | 61.4 | 61.6 | 61.8 | pA | extracted, codesweep (tt in CI; slow_cold, fast_hot by the review runs named at the top) |
| largest / smallest code step | | 64.8 / 48.3 | 66.8 / 44.1 | pA | same |
| I(255) / IREF | 1.144 | 1.147 | 1.151 | | same |
| integrated noise at 2 ms (row <= 5 mV rms) | 3.13 | 3.47 | 3.87 | mV rms | model over .noise, noise bench (an estimate) |
| model against transistors, 8 codes (row <= 20 mV) | 0.92 (slow_cold) | 1.06 | | mV | model vs extracted, agree |
| start-up from the supply ramp to 1% (row <= 100 us) | 77.5 | 77.5 | 84.5 | us | extracted, startup |
| sink loop phase margin (row >= 60 deg) | 66.1 | 66.5 | 67.3 | deg | extracted, sink_loop |
| reset reference phase margin (row >= 60 deg) | 77.3 | 78.0 | 79.0 | deg | schematic, stability |
| supply current, frame average (row <= 8 uA, tt) | | 3.17 | | uA | extracted core, supply |
| comparator offset at INT, systematic | 0.44 | 1.57 | 3.78 | mV | schematic, comparator |
| comparator offset at INT, sigma of 40 mismatch samples | 2.36 (slow_cold) | 2.67 | | mV | schematic, comparator `--samples 40 --seed 1` (runs at commit 7b53daf: the same netlists, the bench's 15.625 us strobes) |
| INT within 1 mV of VRST after the reset closes | 15.9 | 17.2 | 18.8 | us | schematic, resetref |
| V_DET at 50 nA | 1.694 | 1.795 | 1.866 | V | schematic, frontend |
| largest V(DET) over a run | 1.767 | 1.846 | 1.924 | V | extracted, channel |
| VTGT's largest dip at a strobe, in the channel | 150 | 250 | 325 | mV | extracted, channel (at the strobe's fall, after the decision, < 1 us) |
| logic: failed checks / unknown outputs after reset | | 0 / 0 | | | Icarus, logic (421,003 checks, 235 searches; 1,896 reset samples) |
| logic routed: violations; worst slack slow / fast | | 0; 0.153 / 0.0745 | | ns | OpenROAD, flow (hold-limited, the reset synchroniser's removal; 5% derate) |

## Plots

Drawn by `make plots` (scripts/plots.py, from the run folders of the CI
run above and of `make review-corners`); the PNGs are generated files.

![skim current against V(INT)](plots/skim_vs_vint.png)

![trim transfer and DNL](plots/trim.png)

![one search at tt, 50 nA](plots/search.png)

![noise split](plots/noise_split.png)

![error after trim over the mismatch samples](plots/mc_error.png)

![model against transistors](plots/agreement.png)

![the drawn core](layout.png)

## Notes

- The noise figure is an estimate from .noise: ngspice has no periodic
  noise analysis and its devices are silent in transient. Shot noise of the
  output legs, of the reference leg mirrored and of the reference source's
  own 2qI dominate in about equal parts; the units' flicker is ~16% of the
  variance.
- The specification's memory pattern test does not apply: the channel
  holds no memory (the code register is logic, covered by the logic bench
  and the reset test).
- A pedestal outside the trim range (42 to 57.9 nA of skim) ends the search
  at code 0 or 255.
- VTGT is shared by a row's columns in an array; each column's strobe
  kicks its own DI gate, after the decision.
