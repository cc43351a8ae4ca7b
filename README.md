# ophis-quench

An active quenching front end for an external single-photon avalanche diode
(SPAD) in SKY130, product IP for a time-resolved single-photon sensor chip.
It senses the SPAD's anode through a protected voltage-mode stage (a 5 V
nfet_g5v0d10v5 cascode with its gate on the 1.8 V rail, feeding a skewed
1.8 V threshold inverter), sets an SR latch with no clock, and through
1.8-to-5 V level shifters and 5 V fan-out-four chains drives a pfet quench
switch (anode to VQ) and an nfet reset switch (anode to ground),
break-before-make. A SystemVerilog timer at 200 MHz counts hold-off and
reset. Because the sense devices never see the anode swing, the excess bias
is not capped by the 1.8 V rail: the anode swings to VQ (4.75-5.25 V).

Status: every block is first-cut transistors and the whole front end works
at typical with the timer acting through d_cosim; nothing is drawn yet. What
is not met or not built is listed in `signoff/pending` (CI prints it).

## Block diagram

```
 SPAD cathode = V_BD + V_EX (bench)        VQ (4.75-5.25 V)          VDD (1.62-1.98 V)
        |                                   |  decap (73 pF vpp, damped; 22 pF MIM on VDD)
      SPAD (bench model)              +-----+-------------------+
        | bond wire                   | qdrive: NOR(IN, GR),    |<- lshift q <- QIN = Q OR FORCE
 ANODE -+---------+-------------------| taper -> GQ -> pfet QSW |
        |         |                   +-------------------------+
        |         +-------------------| rdrive: NAND(IN, GQ,    |<- lshift r <- RIN = RCH
        |                             | one-shot) -> GR -> RSW  |
        |                             +-------------------------+
   sense: keeper | cascode (gate VDD, body = SENSE, deep-n-well p-well) -> SENSE
          SENSE: diode bleed + skewed inverter -> DETB
   latch: Q = NOT(REL + DETB * QB) (set = det AND NOT REL, REL wins) -> DOUT
   timer (SystemVerilog, 200 MHz): DOUT -> sync (fall, rise) -> hold-off -> REL, RCH;
          gate low or rst_n -> FORCE and REL; every output straight from a flop
```

| cell | file | what |
|---|---|---|
| sense | `xschem/sense.sch` | keeper, two cascodes in parallel, bleed, skewed threshold inverter, buffers |
| latch | `xschem/latch.sch` | set/reset latch, QIN/QINB, RIN/RINB, DOUT |
| lshift | `xschem/lshift.sch` | cascoded cross-coupled 1.8-to-5 V shifter (used twice) |
| qdrive | `xschem/qdrive.sch` | interlocked first gate, taper, QSW (pfet_g5v0d10v5 W = 64) |
| rdrive | `xschem/rdrive.sch` | interlocked first gate, RC one-shot with discharge switch, taper, RSW (nfet_g5v0d10v5 W = 24) |
| decap | `xschem/decap.sch` | 48 vpp cells (73 pF) VQ-VSSQ behind 3.8 Ohm; 22 pF MIM VDD-VSS |
| quench_fe | `spice/quench_fe.spice` | the top, hand-written, with estimated wire loads |
| quench_timer | `rtl/quench_timer.sv` | synchroniser, hold-off and reset counters |

## Results

All figures are from the **schematic** (kit models, junction areas from the
schematics, estimated wire loads; no layout is drawn, so none is from an
extracted layout and none from the model, which is not built). They come
from run **R3**: `signoff run signoff/quench.toml` on 2026-12-22 on the
sources of commit f98c59f, corners tt (1.8 V, VQ 5.0 V, 27 C), ss_cold
(1.62, 4.75, -20 C), ss_hot (1.62, 4.75, 85 C), ff_cold (1.98, 5.25, -20 C),
ff_hot (1.98, 5.25, 85 C), and 40 fixed-seed mismatch samples at tt.
Earlier whole runs named in `docs/failures.md`: R1 (commit 1c9ac3e, first
cut of every block) and R2 (commit 6013650, after the latch's edge ordering);
all three ran `signoff run signoff/quench.toml` on this machine kind, 8 cores.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| function_typical (event.ok) | = 1 at tt | 1 | - | met |
| function (event.ok) | = 1 | 1 | 0 (ss_cold) | **missed** at ss_cold: photon 2's DOUT 1.52 ns after GR falls through 1.0 V (1 ns asked; 0.97 ns at ss_hot, 0.83 ns at tt); pending |
| quench time, headline | <= 3.0 ns tt | 2.11 ns | - | met |
| quench time | <= 4.0 ns | 2.11 ns | 2.77 ns (ss_cold) | met |
| reset time | <= 5.0 ns | 2.22 ns | 3.03 ns (ss_hot) | met |
| sense peak | <= 1.95 V | 1.41 V | 1.63 V (ff_hot) | met |
| 5 V device stress | <= 5.5 V | 5.23 V | 5.49 V (ff_cold) | met (10 mV margin) |
| energy per event | <= 100 pJ tt | 35.3 pJ | - | met |
| trip margin | >= 0.15 V ss_cold | - | 0.408 V (ss_cold) | met |
| threshold spread, 3 sigma | <= 0.15 V | 3 sigma = 11.7 mV | - | open: `tool:` row in pending (signoff judges mean +- 3 sigma) |
| mismatch: function, quench, reset, sense peak, stress (40 samples) | as above | all 40 pass; worst 2.13 ns, 2.25 ns, 1.41 V, 5.23 V | - | met |
| hold-off code 1 | 0-10 ns | 7.07 ns | 8.21 ns (ss_cold) | met |
| hold-off code 8 | 35-45 ns | 42.08 ns | 43.13 ns (ss_cold) | met |
| hold-off code 15 | 70-80 ns | 77.10 ns | 78.15 ns (ss_cold) | met |
| model charge error | <= 10 % | - | - | model not built; pending |
| logic bench failures | 0 | 0 | - | met (Icarus) |
| flow violations | 0 | 0 | - | met (stock ORFS, sky130hd) |
| flow slack slow / fast | >= 0 | 0.277 / 0.197 ns | - | met (5 % derate, 200 MHz) |
| stretch: charge per event | <= 3.0 pC | 2.69 pC | 3.32 pC (ss_cold) | printed, missed at ss |
| stretch: jitter, an estimate from .noise | <= 10 ps | 0.75 ps | 1.93 ps (ss_cold) | printed |
| own: loop delay (F8) | <= 1.75 ns | 1.63 ns | 2.36 ns (ss_cold) | printed, missed at ss |

The project's own rows for the review findings (F1, F3, F5) are met at every
corner. Three planted faults ([[fault]] in `signoff/quench.toml`, patches in
`tests/faults/`) are caught: the cascode's gate on VQ (sense peak 4.15 V at
tt), QSW a tenth as wide (quench time 4.82 ns at tt), the hold-off counter
off by one (logic bench). `docs/review.md` lists each finding and case with
its test; `docs/failures.md` each design failure met; `docs/review.md` lists each finding and case with its test. The
event bench's waveforms at tt (schematic, `make event` then `make plots`,
drawn by `docs/plot_event.py`):

![event bench at tt](docs/event_tt.png)

## Set-up and the two commands

Needed tools (on this machine kind): ngspice 45 with d_cosim and Icarus
(`ivlng`), Icarus Verilog 13, xschem, the sky130A kit under `$PDK_ROOT`,
Python 3 with pip, OpenROAD-flow-scripts (`$FLOW_HOME`) for the flow, and
`signoff`, the project's sign-off command. Only a `signoff` verdict of
SIGNOFF PASS is signed off; today it ends in SIGNOFF OPEN (every failure is
on the pending list).

- Main bench: `make event` (installs the Python packages, netlists the
  schematics, compiles the timer, runs the event bench at tt; 40 s).
- Tests: `make test` (the same set-up, then pytest on the measurement code).

Other targets: `make signoff` (the whole sign-off, about 7 minutes on 8
cores), `make logic`, `make flow`, `make plots`. `.ci/run` installs, builds,
runs `make test`, runs `signoff run` on each configuration in `signoff/`,
and prints `signoff/pending`.

CI wall time: 609 s (10.2 minutes) for the whole of `.ci/run` on a clean
clone with an empty HOME, 8 cores, 2026-12-22 (sign-off SIGNOFF OPEN, the
three planted faults caught); the aim is 30 minutes.

## Where things are

`xschem/` leaf cells; `spice/` the top; `benches/` sign-off decks (`event`,
`thresh`, `holdoff`, `jitter`), the bench environment, the SPAD bench model
and the measurement code (`benches/measure/`); `benches/blocks/` block
benches (drivers, timer through d_cosim); `rtl/`, `tb/`, `flow/` the timer,
its bench and its flow; `tests/` pytest (`tests/cases/` inputs written here,
`tests/faults/` the planted faults' patches); `signoff/` the configuration,
the locked limits' copy and the pending list; `docs/` review table,
failures, plots; `doc/` the design review record of the second review.
