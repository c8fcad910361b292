# Crossings of the specification's ranges

The specification asks, before the corners count as closed, for each
block's shortest bench to be run once, outside CI, at the crossings that its
ranges allow: slow and cold at high supply; fast and hot at low supply;
passives against transistors. `make crossings` runs them
(signoff/crossings/crossings.toml adds the four corners below to the
channel's configuration; each run has its own folder under
build/crossings/). Where a block stops working or misses a row at a
crossing, it is mended and the case kept as a row, or listed in
signoff/pending.

| name | process | VDD | temperature | res, cap |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | 0 C | high |
| ff_hot_low_supply | ff | 1.62 V | 70 C | low |
| ff_hot_passives_high | ff | 1.98 V | 70 C | high |
| ss_cold_passives_low | ss | 1.62 V | 0 C | low |

## Block benches

Run: `signoff sim signoff/crossings/crossings.toml BENCH --corner C`, one
run a bench and corner, on the schematic of every block (before the core
was drawn), at commit cd00d2c on 2026-12-22. Every block worked at every
crossing and met its rows there.

| bench (row) | figure | ss_cold_high_supply | ff_hot_low_supply | ff_hot_passives_high | ss_cold_passives_low |
|---|---|---|---|---|---|
| startup (sink_startup, <= 100 us) | settle_us | 74.2 | 82.6 | 85.4 | 72.9 |
| startup | from 0 / from VDD / after a brown-out (us) | 74.2 / 68.0 / 44.0 | 79.8 / 82.6 / 46.1 | 85.4 / 83.7 / 57.7 | 72.9 / 68.4 / 57.0 |
| sink_flat (skim_flatness, <= 250 pA) | change_pa | 44.5 | 31.3 | 31.3 | 44.5 |
| sink_flat | D (V), SUMX (V), R_out (Gohm) | 0.598, 0.125, 18.5 | 0.353, 0.153, 26.4 | 0.329, 0.153, 26.3 | 0.621, 0.125, 18.4 |
| sink_flat | I(255) / IREF, I(0) / IREF | 1.145, 0.832 | 1.151, 0.836 | 1.152, 0.836 | 1.144, 0.831 |
| sink_loop (sink_loop_stability, >= 60 deg) | phase_margin_deg (bench's 2 pF on D) | 66.7 | 65.5 | 68.6 | 63.2 |
| sink_loop | without the bench's 2 pF (deg); UGF (kHz) | 63.8; 8.8 | 61.8; 8.4 | 65.9; 7.1 | 59.2; 10.5 |
| stability (reset_ref_stability, >= 60 deg) | phase_margin_deg; UGF (kHz) | 78.9; 32.5 | 77.5; 32.9 | 78.4; 27.2 | 78.0; 39.4 |
| frontend | V_DET (V) at 50 nA | 1.866 | 1.694 | 1.694 | 1.866 |
| frontend | DI V_SD at INT 1.4 V / largest with INT at 0.05 V (V) | 0.466 / 1.813 | 0.294 / 1.641 | 0.294 / 1.641 | 0.466 / 1.813 |
| frontend | reset injection (mV); follower offset (mV) | 0.098; 0.001 | 0.170; 0.001 | 0.132; 0.001 | 0.131; 0.001 |
| codesweep | LSB; largest / smallest step (pA) | 61.4; 66.4 / 48.7 | 61.8; 67.7 / 42.2 | 61.8; 67.6 / 42.4 | 61.4; 66.4 / 48.5 |
| codesweep | I(255) / IREF | 1.144 | 1.151 | 1.151 | 1.144 |
| resetref | VRST (V); INT within 1 mV of it (us) | 1.3997; 18.2 | 1.3993; 15.1 | 1.3994; 20.9 | 1.3995; 14.3 |

Notes.
- The sink's loop without the bench's capacitor on D (a reference source
  with no capacitance of its own) has 59.2 deg at ss_cold_passives_low; the
  row is held with the bench's source as the specification's locked row
  defines it (1 Gohm || 2 pF), where it has 63.2 deg.
- The resetref bench printed settle_us = 999 at ff, 70 C, 1.62 V before
  review finding F5 was mended (it read VRST's level while INT, above VDD,
  leaked into it through the off switch); it now reads the level where the
  bench is quiet and gives 15.1 us there.
- The worst start-up, ff_hot_passives_high, was run again on the extracted
  core once it was drawn (commit 4b093ac): 88.1 us (from 0 88.1, from VDD
  87.7, after a brown-out 61.3).

## Comparator and channel

The comparator at the four crossings, with the StrongARM and followers of
review F2 (pair 27/2.2, latch 3.2/0.6 and 1.5/0.6, followers 24/2.4: the
sizes that stand; runs at commit df509a3, the same netlists), and with the
first cut's (commit 0fb2ef9), which they replaced:

| bench | figure | ss_cold_high_supply | ff_hot_low_supply | ff_hot_passives_high | ss_cold_passives_low |
|---|---|---|---|---|---|
| comparator (F2 sizes) | sign at +25 / -25 mV, INT at 1.9 / 0.1 V; offset at INT (mV) | 1 0 1 0; 1.93 | 1 0 1 0; 1.33 | 1 0 1 0; 3.79 | 1 0 1 0; 0.45 |
| comparator (first cut) | sign checks; offset at INT (mV) | 1 0 1 0; 0.83 | 1 0 1 0; 0.66 | 1 0 1 0; 1.71 | 1 0 1 0; 0.22 |
| comparator (first cut) | kick on VTGT at STB's fall, bench's VTGT alone (mV, ns) | 135, 6.1 | 110, 6.4 | 176, 5.7 | 70, 7.6 |

The channel once at ff, 70 C, 1.62 V with a 55 nA pedestal (`signoff sim
signoff/crossings/crossings.toml channel --corner ff_hot_low_supply --at
ped_na=55` at commit 6be9513: the F2 sizes, gear integration, the 16 kHz
frame clock, extracted core): the search ended on code 221 with DONE at
19.92 ms, the run frame at 1.0093 V, an error of 9.3 mV (rows
error_after_trim and its stretch met there); V_DET 1.698 V, the largest
V(DET) 1.743 V and V(INT) 1.711 V, the DI's largest V_SD 0.886 V, VTGT's
largest dip 217 mV; 303 CPU-seconds. The same run with the 64 kHz clock
(commit 8e0d067's deck) had ended on 221 at 8.9 mV with DONE at 19.02 ms,
in 377 CPU-seconds; with the first cut's comparator (commit 0fb2ef9) on
221 at 0.9 mV.

## The sink's start-up and loop with every block drawn (review G6)

Run: `signoff sim signoff/crossings/crossings.toml startup|sink_loop
--corner C` at commit fd49158 (the sink's follower tail at 203 kohm, the
retuned trim divider; the benches hold skim_sink and mirror_array, both
extracted). The other benches of `make crossings` were not run again on
the drawn front end.

| bench | figure | ss_cold_high_supply | ff_hot_low_supply | ff_hot_passives_high | ss_cold_passives_low |
|---|---|---|---|---|---|
| startup (row <= 100 us; review aim <= 80) | settle_us | 70.5 | 78.4 | 83.2 | 75.4 |
| sink_loop (row >= 60 deg; review aim >= 66) | phase_margin_deg | 68.2 | 67.4 | 70.2 | 65.0 |

Both rows hold at all four; the review's aims miss at ff_hot_passives_high
(start-up) and ss_cold_passives_low (phase margin), the two ends of C_D's
spread: listed in signoff/pending as review_g6_margins.
