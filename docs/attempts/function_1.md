# function, attempt 1: the threshold nfet, the buffers and a second cascode (schematic)

Row: event.ok = 1 at every corner (the specification's main function on
transistors). The miss: at ss_cold the photon that lands in RESET and is
released by RSW gives DOUT more than 1 ns after GR falls through its
threshold, the event.ok definition's bound (architecture, "Benches").
Runs R1 to R3, the event bench on the schematic (docs/failures.md, "Photon 2
at the slow corners").

| change | photon 2's DOUT after GR at ss_cold |
|---|---|
| before (run R1, R2) | 1.6-1.8 ns |
| threshold nfet L 0.5 -> 0.25, W 4 and 8 (kept at W 4) | 0.05-0.1 ns gained |
| detector buffers skewed: first high, second for a fast DETB fall | a further 0.05 ns |
| a second cascode in parallel (run R3) | 1.77 -> 1.50 ns |

The second cascode raised the sense peak at ff_hot from 1.53 to 1.63 V
(limit 1.95 V); kept. ss_hot met after it (0.95 ns, later 0.97 ns with GR
timed through 1.0 V, the stricter reading). Stopped because at 1.62 V SENSE
reaches only VDD - Vth(cascode), about 0.78 V, within a nanosecond, and the
threshold nfet's own Vth is about 0.65 V: the detector has almost no
overdrive, and none of the three levers changes that.
