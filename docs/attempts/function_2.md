# function, attempt 2: a low-Vt threshold nfet and quieter supplies (schematic, well junction in)

Same row and miss as attempt 1. With the deep n-well's junction on SENSE
simulated (design review of the first whole circuit, G3) photon 2's DOUT
came 1.80 ns after GR at ss_cold on the schematic.

| change | photon 2's DOUT after GR at ss_cold |
|---|---|
| before, junction in | 1.80 ns |
| threshold nfet MN as the kit's low-Vt nfet_01v8_lvt (W 6.7, L 0.15) | most of the gain |
| the VQ decap as damped MOS capacitors (VDD - VSS rings less at a photon) | the rest |
| after both | 1.10 ns |

The low-Vt device is a departure from the specification (it names
nfet_01v8), stated in the README and the datasheet with the specified
device's figures (design review of the drawn front end, H1): with MN as
nfet_01v8 the figure is 1.69 ns at ss_cold on the extracted top (make
deviation, docs/deviation.md). Stopped at 1.10 ns because the next
figures came from the drawn top, where wires and junctions add to SENSE
and DETB (attempt 3).
