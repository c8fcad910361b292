# Design failures

One short entry each: what failed, its cause, the fix.

## reset_ref and bias

- **OTA load on pfet_01v8 left the input pair no headroom (caught in the
  device sweep, before the first bench).** Cause: pfet_01v8 (W=2 L=3) needs
  V_SG = 1.03 V at 50 nA at ss, 0 C, so at VDD = 1.62 V the first stage's
  output sat at ~0.59 V against a tail node at ~0.45 V: ~0.1 V of V_DS for
  the NMOS input pair. Fix: the mirror load and the output device are
  pfet_01v8_lvt (V_SG 0.26-0.57 V over corners); the pair now has
  0.68-1.25 V of V_DS.
- **Bias ratio 20 instead of 25.** Cause: the diode built as 5 units in
  series against 5 in parallel carried ~20% more than 1/5 of the unit's
  current in weak inversion (the card's series-stack excess, design review
  R11): IBOTA and IBSF came out at 0.22 uA for 10.8 nA. Fix: 6 units in
  series: 0.256-0.265 uA over corners (ratio 23.9-24.2).
- **Phase margin 60.2-62.4 deg, on the row's edge.** Cause: the first cut's
  3 pF Miller capacitor was sized for gm5/I of a device in weak inversion
  (~25/V); the LVT output device at 0.6 uA runs at ~16.5/V (gm5 = 9.9 uS),
  so the output pole with 12 pF on VRST sat at ~130 kHz, not ~180 kHz, with
  the loop's unity gain at 40-45 kHz and the right-half-plane zero at
  ~525 kHz. Fix: 4 pF of Miller capacitance and a 250 kohm res_high_po in
  series with it (~2.5/gm5, a left-half-plane zero near 270 kHz): 77-79 deg
  at every corner, unity gain 31-35 kHz.
- **Bench: INT drifted 0.24 mV/us after the reset at fast_hot.** Cause: the
  resetref bench's pull-up and pull-down devices that set INT before each
  reset were minimum length (L = 0.15 um) and leaked ~0.5 nA off at ff,
  70 C. Fix: L = 1 um for both; INT now holds within 0.01 mV over the
  following 6 us.
- **Bench: the switch-off AC run was skipped.** Cause: `alter vrstb dc =
  $&vdd_v` does not expand the vector in ngspice's alter ("no such
  variable"), so the gate stayed at 0 and the two AC cases were one. Fix:
  copy the value into a variable first (`set vdd_s = "$&vdd_v"`, then
  `alter vrstb dc = $vdd_s`).
