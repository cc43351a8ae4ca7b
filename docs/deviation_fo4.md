# The quench driver's taper against the specification's fan-out four

The specification asks for "a 5 V tapered inverter chain, fan-out four,
driving a pfet_g5v0d10v5 quench switch". The product's `qdrive` is a
tapered chain of three inverting stages (the interlock gate NAND(IN, NOT
GR), an inverter, the GQ inverter) whose stage ratio is about 2.2-2.6, not
four (by gate width at L = 0.5 um: first gate 6 um as IN sees it (MNA 4 +
MPA 2), X inverter 10 um (MPX 8 + MNX 2), GQ inverter 26 um (MP3 20 + MN3
6), QSW 64 um). The reason: three inversions are fixed by the polarity (IN
high turns QSW on), QSW's width by its on-resistance (at least 65 Ohm at
ff, to damp the SPAD's tank), so fan-out four with the same ends leaves a
first gate of about 1 um (64 / 4^3), whose 0.6 um series nfets pull the
next stage slowly.

Measured cost of the specified choice (schematic, tt, block bench
`benches/blocks/qdrive_tb.sp` run by `ngspice -b` on the schematic netlist
of each, IN from a source through 1 kOhm; issue "The model's count rate,
the stated deviation, the excess-bias table and the release", 2026-12-23,
commit 8863520 and the same with `benches/deviation/qdrive_fo4.patch`
applied on a copy):

| figure (ns) | product (taper ~2.5) | copy (fan-out four) |
|---|---|---|
| IN rising -> GQ falling (quench edge; row <= 0.5 ns) | 0.209 | 0.283 |
| IN falling -> GQ rising (release) | 0.339 | 0.518 |
| IN rising -> anode at VQ - 0.3 V | 1.04 | 1.13 |

Fan-out four costs 0.074 ns on the quench edge (in the loop delay, which
misses its budget at the slow corners) and 0.179 ns on the release (in the
reset time). It would load the shifter's fast edge QH with about a sixth of
the present gate, which this block bench does not show (its IN source is
stiff); no other corner and no extracted copy was run.
