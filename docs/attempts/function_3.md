# function, attempt 3: the latch's DOUT path on the extracted top, the sense's levers, and the analysis

Same row and miss, now on the drawn top's extraction (docs/failures.md,
"Photon 2 at ss_cold: where the time goes", and "DOUT from the set term").

| change (extracted top, event at ss_cold) | photon 2's DOUT after GR |
|---|---|
| before (first extracted runs) | 1.40 ns |
| the DOUT inverter doubled and its track moved off QB's | 1.40 -> 1.34 ns |
| DOUT from the latch's set term, DOUT = NOT(QB (DETB + ENB)) | 1.339 -> 1.319 ns |
| sense levers on a scratch copy of the extracted top (cascode W 60, MN W 10, MP1 W 3, MN2 low-Vt), best combination | 1.154 ns, with the sense peak row broken |
| SENSE as an ideal follower of the anode (scratch bound) | 0.955 ns |

Best figure kept: 1.31 ns at ss_cold (run R14), 0.954 ns at ss_hot.

Analysis. Where the 1.34 ns goes at ss_cold: the anode's climb from its held
0.135 V to the trip (0.603 V) takes 0.36 ns, which is its floor (the
avalanche current, 1.93 mA, into the anode's 1.38 pF); the threshold
inverter and its buffers take 0.62 ns; the latch 0.37 ns. At 1.62 V and
-20 C the cascode's threshold (0.95 V; its gate on the 1.8 V rail, as the
specification asks) and the threshold nfet's (0.67 V) together fill the
supply, so SENSE stops near 0.67 V and the detector is starved. Even an
ideal SENSE leaves 45 ps of margin, and every lever inside the sense cell
that comes near it breaks the sense peak row at ff_hot (the cascode's
drain-body junction grows with its width). The row is out of reach at
ss_cold with the specified cascode; with the specified threshold nfet it
would also miss at ss_hot (1.08 ns).
