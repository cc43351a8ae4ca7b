# review_g5_vdd_peak, attempt 1: more damping on a 22 or 43 pF VDD decap

Row: on-chip VDD - VSS never above 1.98 V + 50 mV, power-up included (own
row from the architecture's budget, "VDD ring"); its partner row holds the
ring at each photon within 50 mV peak-to-peak. Bench: event at ff_cold, the
decap changed on a copy (issue "Corners and mismatch closed with margin",
docs/failures.md, "VDD decap (decap), event bench at ff_cold (G5)").

| decap | power-up peak (V) | ring at a photon (mV) |
|---|---|---|
| 22 pF behind 9.6 Ohm (Q ~ 1) | 2.020 | 86 |
| 22 pF behind 4.8 Ohm | - | 68 |
| 43 pF behind 6.9 Ohm | 2.027 | 59.6 |

Each that meets the peak breaks the ring row: the resistor sits in the path
of the ~6 mA that the anode's edge pushes into VSS. Not kept.
