# review_g5_vdd_peak, attempt 2: larger decap and split snubbers

Same row and bench as attempt 1 (docs/failures.md, "VDD decap (decap),
event bench at ff_cold (G5)").

| decap | power-up peak (V) | ring at a photon (mV) |
|---|---|---|
| 43 pF behind 3.4 Ohm (adopted) | 2.038 | 41.5 |
| 43 pF behind 4.8 Ohm | 2.033 | 48.5 |
| 65 pF behind 3.4 Ohm | 2.038-2.049 | 33-44 |
| 22 pF undamped + 22 pF behind 6.8 Ohm; 22 pF behind 2.4 + 22 pF behind 13.6 Ohm | 2.038-2.049 | 33-44 |

More capacitance holds the photon's ring but raises the power-up peak: the
bench's 7 ns VDD ramp draws C dV/dt (~12 mA at 43 pF) through the bond
wires, and that current carries on when the ramp ends. Not met.
