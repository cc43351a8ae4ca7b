# review_g5_vdd_peak, attempt 3: the damping resistor RDD on the drawn top

Same row; the decap drawn, its VQ side MOS capacitors, the figures on the
extracted top (event bench).

1. RDD 3.3 -> 8.0 Ohm (res_generic_po L 1.65 -> 4), drawn and run whole
   (docs/failures.md, same section, item 5): 2.023 V at power-up, 25.9 mV at
   a photon at ff_cold, but 50.8 mV at tt on the extracted top and 51.5 mV
   in the decap's own bench at ss_cold (row vdd_ring, 50 mV). Reverted.
2. RDD 3.3 -> 6.1 Ohm (W 24 -> 13 at L 1.65, its left side kept; a scratch
   copy of commit ae5b7ae, issue "The model's count rate, the stated
   deviation, the excess-bias table and the release"), `make all extracted`
   then `signoff sim signoff/quench.toml event --corner ff_cold --samples 0`
   on the copy: 2.0299 V at power-up (met by 0.1 mV), but 57.7 mV at each
   photon (40.5 mV with 3.3 Ohm, run R11). Not kept.

Analysis: the peak falls with RDD (2.040 V at 3.3 Ohm, 2.030 V at 6.1,
2.023 V at 8.0), and on today's top the ring at a photon is already 57.7 mV
at 6.1 Ohm (the 25.9 mV of item 1 came from an earlier top, before the
drawn rings and the quench driver on the shifter's fast edge, and is not
compared here), so no RDD on this decap meets both rows; a larger decap
raises the peak (attempt 2). The best figure kept is the product's: 2.040 V
at ff_cold with both ring rows met. Out of reach with the bench's 7 ns VDD
ramp.
