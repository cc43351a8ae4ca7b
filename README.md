# ophis-quench

An active quenching front end for an external single-photon avalanche diode
(SPAD) in SKY130, product IP for a time-resolved single-photon sensor chip.
It senses the SPAD's anode through a protected voltage-mode stage (a 5 V
nfet_g5v0d10v5 cascode with its gate on the 1.8 V rail, feeding a skewed
1.8 V threshold inverter), sets an SR latch with no clock, and through
1.8-to-5 V level shifters and tapered 5 V chains drives a pfet quench
switch (anode to VQ) and an nfet reset switch (anode to ground),
break-before-make. A SystemVerilog timer at 200 MHz counts hold-off and
reset. Because the sense devices never see the anode swing, the excess bias
is not capped by the 1.8 V rail: the anode swings to VQ (4.75-5.25 V).

Status (run R14, `.ci/run` on a clean clone, below): every cell and the top
are drawn, DRC-clean and LVS-matched, each SIGNOFF PASS on its own rows. The
front end's rows, on the drawn top's extraction at five corners and 40
mismatch samples, end SIGNOFF OPEN: all met but two, each out of reach after
recorded attempts: photon 2's timing at ss_cold (the function row) and the
own budget on the VDD peak at power-up. Two departures from the
specification are stated below, with their cost. The release (R15, under
"Release"): every drawn cell and the top SIGNOFF PASS; the front end's
configuration SIGNOFF FAIL on the function row alone, whose out-of-reach
records in the lock signoff cannot read (a find for the lock's owner). What is open is listed, with its best
figure, in `signoff/pending` (CI prints it); the history of each design
failure is in `docs/failures.md`.

## Block diagram

```
 SPAD cathode = V_BD + V_EX (bench)        VQ (4.75-5.25 V)          VDD (1.62-1.98 V)
        |                                   |  decap (73 pF MOS, damped; 43 pF MIM on VDD, damped)
      SPAD (bench model)              +-----+-------------------+
        | bond wire                   | qdrive: NAND(IN, NOT GR)|<- lshift q (fast edge QH) <- QIN = Q OR FORCE
 ANODE -+---------+-------------------| taper -> GQ -> pfet QSW |
        |         |                   +-------------------------+
        |         +-------------------| rdrive: NAND(IN, GQ,    |<- lshift r <- RIN = RCH
        |                             | one-shot) -> GR -> RSW  |
        |                             +-------------------------+
   sense: keeper | cascode (gate VDD, body = SENSE, deep-n-well p-well tied to VQ) -> SENSE
          SENSE: diode bleed + skewed low-Vt inverter -> DETB
   latch (inside an n-well ring on VDD and a p+ ring on VSS, with sense's 1.8 V part):
          Q = NOT(REL + QB (DETB + ENB)), ENB = REL OR ARMB OR RCH (REL wins; no set
          while RCH is high; set only after a seen-clear SENSE, G2, or once REL and
          RCH are both low, H6) -> DOUT = NOT(QB (DETB + ENB)); QIN/QINB, RIN/RINB each
          fall after the other rises (G1)
   timer (SystemVerilog, 200 MHz): DOUT -> sync (fall, rise) -> hold-off -> REL, RCH
          (RCH falls one cycle after REL: RESET's tail, H6); gate low or rst_n ->
          FORCE and REL; every output from a flop (REL through one inverter)
```

| cell | schematic | layout | what | area (um^2, run R14) |
|---|---|---|---|---|
| sense | `xschem/sense.sch` | `layout/sense.tcl` | keeper, cascodes (one 10-finger device in a 30 um^2 deep-n-well p-well), bleed, skewed threshold inverter, buffers | 551 |
| latch | `xschem/latch.sch` | `layout/latch.tcl` | set/reset latch with arm flag (armed by a seen-clear SENSE or once REL and RCH are low, H6), no set while RCH is high, QIN/QINB, RIN/RINB, DOUT from the set term held low by FORCE | 986 |
| lshift | `xschem/lshift.sch` | `layout/lshift.tcl` | cascoded cross-coupled 1.8-to-5 V shifter, pair mirrored, a power-up pull-down that brings it up OUT low while VDD is absent (used twice, xlsq connected swapped) | 330 |
| qdrive | `xschem/qdrive.sch` | `layout/qdrive.tcl` | interlocked first gate, taper, QSW (pfet_g5v0d10v5 W = 64) | 619 |
| rdrive | `xschem/rdrive.sch` | `layout/rdrive.tcl` | interlocked first gate, RC one-shot (5 V MOS capacitor) with discharge switch, taper, RSW (nfet_g5v0d10v5 W = 24) | 1979 |
| decap | `xschem/decap.sch` | `layout/decap.tcl` | 13 pfet MOS capacitors (73 pF) VQ-VSSQ behind 3.6 Ohm; 32 MIM units (43 pF) VDD-VSS behind 3.3 Ohm, over them | 55624 |
| quench_fe | `spice/quench_fe.spice` | `layout/quench_fe.tcl` | the top: the leaves placed and wired by coordinates, an n-well ring (VDD) inside a p+ ring (VSS) round the 1.8 V area (H4) | 86638 |
| quench_timer | `rtl/quench_timer.sv` | `flow/` (stock flow) | synchroniser, hold-off and reset counters | - |

## Results

Run **R14**: `.ci/run` on a clean clone at commit 8863520 with an empty HOME,
8 cores, 2026-12-24 (its wall time under "Set-up"). The front end's rows
at five corners (tt 1.8 V, VQ 5.0 V, 27 C; ss_cold 1.62, 4.75, -20 C;
ss_hot 1.62, 4.75, 85 C; ff_cold 1.98, 5.25, -20 C; ff_hot 1.98, 5.25,
85 C) and 40 fixed-seed mismatch samples at tt, on the **extracted
layout**: the front-end benches simulate the drawn top `quench_fe` as
Magic extracts it (capacitance; parallel fingers merged and sense's well
junctions added by `layout/top_netlist.py`), thresh and jitter the drawn
sense, latch and lshift. The model rows are the **model**'s, fitted on
block runs of the extracted top. Every row, figure and corner is in the
datasheet (`docs/datasheet.md`, generated from R14).

| row | limit | tt | worst (corner) | source | status |
|---|---|---|---|---|---|
| function_typical and function (event.ok: every photon detected once, quenched, held, reset, re-armed) | = 1 at tt; = 1 at every corner | 1 | 0 (ss_cold) | extracted layout | met at tt, ss_hot, ff_cold, ff_hot; at ss_cold photon 2's DOUT 1.31 ns after GR (1 ns asked; 0.954 ss_hot, 0.773 tt); **out of reach** (the lock), pending |
| quench time, headline | <= 3.0 ns at tt | 1.99 ns | - | extracted layout | met |
| quench time | <= 4.0 ns | 1.99 ns | 2.72 ns (ss_cold) | extracted layout | met |
| reset time | <= 5.0 ns | 2.45 ns | 3.42 ns (ss_hot) | extracted layout | met |
| sense peak | <= 1.95 V | 1.39 V | 1.64 V (ff_hot) | extracted layout | met |
| 5 V device stress | <= 5.5 V | 5.14 V | 5.39 V (ff_cold) | extracted layout | met (budget 5.4 V) |
| energy per event | <= 100 pJ at tt | 48.4 pJ | - | extracted layout | met |
| trip margin (DC) | >= 0.15 V at ss_cold | - | 0.399 V (ss_cold) | extracted sense, latch, lshift | met; dynamic headroom (H5, printed) 0.275 V at ss_cold |
| threshold spread, one sigma, 40 samples | <= 25 mV | 6.11 mV | - | extracted sense, latch, lshift | met |
| mismatch, 40 samples at tt: function, quench, reset, sense peak, stress | as above | all 40 pass | 2.01 ns, 2.51 ns, 1.39 V, 5.14 V | extracted layout | met |
| hold-off code 1 / 8 / 15 | 0-10 / 35-45 / 70-80 ns | 9.01 / 44.0 / 79.0 ns | 9.88 / 44.9 / 79.9 ns (ss_hot) | extracted layout | met (0.12 ns left at code 1) |
| model charge error (photon 1) | <= 10 % at tt | 2.27 % | - | model against the extracted top | met |
| logic bench; flow violations; gate-level run | 0 | 0; 0; 0 | - | RTL (Icarus); stock ORFS sky130hd; routed netlist with SDF | met |
| flow slack, slow / fast | >= 0 | 0.078 / 0.210 ns | - | stock ORFS, 5 % derate, 200 MHz | met |
| stretch: charge per event | <= 3.0 pC | 2.59 pC | 3.30 pC (ss_cold) | extracted layout | missed (gates nothing); pending |
| stretch: jitter, an estimate from .noise | <= 10 ps | 0.265 ps | 0.742 ps (ss_cold) | extracted sense and latch | met |
| own: loop delay (F8) | <= 1.75 ns (1.5 at tt) | 1.55 ns | 2.34 ns (ss_cold) | extracted layout | missed (stretch); pending |
| own: VDD ring at a photon; VDD peak at power-up (G5) | <= 50 mV; <= 2.03 V | 33.6 mV; 1.85 V | 40.5 mV; 2.04 V (ff_cold) | extracted layout | ring met; peak **out of reach** (three records), pending |
| own: F1, F3, F5, G4 | docs/review.md | met | met at every corner | extracted layout | met |
| own: modes (gate toggles, code-3 RESETs with photons, clock stopped, both supply orders, a 2 pF SPAD at code 0, a slow VQ edge) | ok = 1 | 1 | 1 at every corner | extracted layout | met |
| own: VQ's current while VQ stands alone | <= 10 uA | 0.0173 uA | 0.0228 uA (ss_hot) | extracted layout | met |
| own: lock-up (H6): 500 Ohm SPAD, 3 pF board, photons across RESET at reset codes 0 and 3 | counted once and re-armed; both switches off with the anode up <= 4.0 ns | 1; 1.12 ns | 1; 1.90 ns (ss_cold) | extracted layout | met |
| own: the model's quench time | <= 4.0 ns | 1.96 ns | 2.67 ns (ss_cold) | model | met (transistors 1.99 / 2.72 ns) |
| model: dead time at hold-off code 1 (printed) | - | armed 17.9 ns mean, reset count 20.0 ns | ceiling 50.0 Mcps (tt, ss); 66.7 (ff) | model | the reset count's DOUT makes its sampling edge by 0.078 ns at ff_hot |

Five planted faults are caught: the cascode's gate on VQ (sense_peak) and
QSW a tenth as wide (quench_time, and the model's own quench row), each
patched into a leaf's schematic and layout alike and simulated on the
copy's extracted top, and the hold-off counter off by one (logic bench),
in `signoff/quench.toml`; one gate strap on the wrong net in lshift's
layout (LVS) in `signoff/lshift.toml`.

The drawn cells on their own (extracted layout, each cell's configuration
in run R14; each also zero DRC errors in KLayout and Magic and an LVS
match):

| cell | own row | limit | worst (corner) | range over its corners |
|---|---|---|---|---|
| sense | sense peak, anode ramped to VQ + 0.1 V | <= 1.75 V | 1.62 V (ff_hot) | 1.09-1.62 V |
| sense | detection, anode 0.6 V -> DETB (stretch) | <= 0.52 ns | 0.590 ns (ss_cold): missed | 0.0815-0.590 ns |
| latch | set path DETB -> QIN (stretch) | <= 0.25 tt / 0.4 ns | 0.440 ns (ss_cold): missed; 0.295 ns tt | 0.225-0.440 ns |
| latch | late re-arm gives no DOUT (G2); no set in RESET's tail; DOUT after RCH falls with DETB held low (H6) | <= 0.1 V; <= 0.1 V; <= 2.0 ns | 18.5 mV; 2.4 mV; 1.64 ns (ss_cold) | - |
| lshift | quench edge INB -> OUTB rising | <= 0.8 ns (0.45 tt, stretch) | 0.560 ns (ss_cold); 0.338 ns tt | - |
| qdrive | IN (QH) -> GQ | <= 0.5 ns | 0.233 ns | - |
| rdrive | IN -> GR; RSW on-time with the request held | <= 0.5 ns; >= 30 ns | 0.305 ns; 53.2 ns | - |
| decap | VQ droop, one quench's 8.75 pC; VDD ring, the anode's kick | <= 0.1 V; <= 50 mV | 77.9 mV; 37.0 mV | - |
| quench_fe | quench time, one photon, the drawn top alone | <= 4.0 ns | 2.73 ns (ss_cold) | - |

## Deviations from the specification

1. **The threshold inverter's nfet MN is the kit's low-Vt
   nfet_01v8_lvt; the specification names nfet_01v8** (design review of
   the drawn front end, H1). Reason: at 1.62 V, slow process and -20 C the
   cascode's threshold (its gate on the 1.8 V rail, as specified) and
   MN's own nearly fill the supply, so SENSE reaches MN's threshold late.
   Cost of the specified device, from run **D1** (`make deviation`: a copy
   of the tree with `benches/deviation/mn_nfet_01v8.patch`, MN as
   nfet_01v8 at the product's W 6.7 um and L 0.15 um in the schematic and
   the layout, event and thresh at five corners on both extracted tops;
   `docs/deviation.md`):

   | corner | photon 2's DOUT after GR (ns, event.ok asks <= 1) | loop delay (ns) | quench time (ns) | charge (pC) | trip margin (V) | event.ok |
   |---|---|---|---|---|---|---|
   | tt | 0.773 -> 0.882 | 1.55 -> 1.65 | 1.99 -> 2.09 | 2.59 -> 2.70 | 0.651 -> 0.582 | 1 -> 1 |
   | ss_cold | 1.31 -> 1.69 | 2.34 -> 2.71 | 2.72 -> 3.07 | 3.30 -> 3.57 | 0.399 -> 0.355 | 0 -> 0 |
   | ss_hot | 0.954 -> 1.08 | 2.14 -> 2.27 | 2.63 -> 2.74 | 3.18 -> 3.28 | 0.566 -> 0.514 | 1 -> **0** |
   | ff_cold | 0.645 -> 0.774 | 1.24 -> 1.36 | 1.63 -> 1.75 | 2.21 -> 2.35 | 0.801 -> 0.689 | 1 -> 1 |
   | ff_hot | 0.592 -> 0.710 | 1.31 -> 1.43 | 1.79 -> 1.91 | 2.33 -> 2.47 | 1.01 -> 0.901 | 1 -> 1 |

   (product -> specified device, extracted layout.) With nfet_01v8 the
   function row would miss at ss_hot too.
2. **The quench driver tapers about 2.5 a stage, not fan-out four.** Three
   inverting stages (the interlock gate, an inverter, the GQ inverter)
   are set by the polarity, and QSW's width by its on-resistance (at least
   65 Ohm at ff, to damp the SPAD's tank); fan-out four with the same ends
   would leave a first gate of about 1 um. Cost of fan-out four
   (`docs/deviation_fo4.md`, `benches/deviation/qdrive_fo4.patch` on a
   copy, the qdrive block bench on the schematic at tt, run **D2**): the
   quench edge IN -> GQ 0.209 -> 0.283 ns, the release 0.339 -> 0.518 ns;
   no other corner and no extracted copy was run.

## The records outside CI

Each file names its run (command, date, commit); all from clean clones on
this machine kind.
- `make linearity` (`docs/linearity.md`, .png; commit 8863520):
  counts against Poisson arrival rate at hold-off codes 1, 8, 15 by the
  **model**'s rule on the clock's edges (H2: an arrival while the reset
  switch holds the anode gives DOUT a fixed 2.82 ns after RESET's end at
  tt, 0.32 ns past the falling sampling edge, so its capture waits a whole
  cycle: 20 ns a count at code 1, a ceiling of 50 Mcps at tt and ss, 66.7
  Mcps at ff). Formula and seeded Monte Carlo agree within 0.41 %. The
  **transistor** points at code 1 (extracted top, tt) count 10, 16 and 21
  DOUTs at 30, 100 and 300 Mcps, equal to the rule on the same arrivals,
  every count matched in order. At ff_hot that DOUT makes its sampling
  edge by only 0.08 ns (model bench), so the ff ceiling rests on it.
- `make vex` (`docs/vex.md`, .png; commit 8863520; extracted top):
  usable excess bias, where every photon is counted once, quenched within
  4.0 ns and reset within 5.0 ns: 2 to 4.5 V at tt, ss_cold and ss_hot, 1
  to 4.5 V at ff_cold and ff_hot. event.ok (photon 2's 1 ns) holds at 3 to
  4.5 V at tt and ff, 4 to 4.5 V at ss_hot, at none at ss_cold (the
  function row's miss).
- **D1** `make deviation` and **D2** (both at commit 8863520):
  above. D1 also prints the dynamic headroom (H5): SENSE 1 ns after the
  anode passes VDD stands 0.275 V above the trip at ss_cold in a real
  avalanche (0.308 V on thresh's 1.25 V/ns ramp) against the DC margin's
  0.399 V; at tt 0.798 V.
- `make lockup` (`docs/lockup.md`, .png; commit b9dc20d): 70 runs,
  SPADs of 200 Ohm to 5 kOhm, 0.1 to 3 pF with up to 3 pF of board, V_EX 2
  to 4.5 V, photons across RESET at codes 0 and 3, five corners: every
  photon counted once and the pixel re-armed. **Of an earlier commit**: it
  was not run again on the submitted code (70 runs, about two hours);
  since b9dc20d the shifter gained its power-up pull-down and the quench
  driver its present form. The lockup bench's own rows (500 Ohm SPAD,
  five corners) ran on the submitted code in R14: met, worst 1.90 ns.
- `docs/crossings.md` is of commit 002a8a5 and the event plot
  (`docs/event_tt.png`) of 002a8a5's circuits, both earlier than the
  submitted code; neither was made again.
- `make jitter` (`docs/jitter.md`, .png; commit 8863520): 0.290 ps
  rms at V_EX = 4 V, an estimate from `.noise` on the extracted sense and
  latch, the SPAD's own jitter not included.
- One crossing rerun at x_ss_cold_high (issue "The review's circuit and layout repairs"; signoff/pending:
  crossing_power_up_silent).

## Release

Run **R15**: `signoff run signoff/CELL.toml --release` for each
configuration, in R14's clean clone at commit 8863520 after R14 (the
locked limits compared: the clone given the shared lock beside it),
2026-12-24:
- sense, latch, lshift, qdrive, rdrive, decap and the drawn top
  quench_fe: **SIGNOFF PASS** each (lock, DRC in KLayout and Magic, LVS,
  extraction, their own rows).
- The front end's models configuration, `signoff/quench.toml`: **SIGNOFF
  FAIL**. Its one refused item is the function row at ss_cold (photon 2's
  DOUT 1.31 ns after GR against 1 ns): the lock marks that row out of reach,
  but its three out_of_reach entries are sentences, and signoff reads each
  as the path of an attempt's record ("there is no file attempt 1
  (schematic): ..."). The row is kept in `signoff/pending` with its
  attempts and analysis, and the find for the lock's owner as the 'tool:'
  row lock_out_of_reach_records; the project does not edit the lock. The
  VDD peak's own row stands as out of reach (its three records in
  `docs/attempts/`); the stretch rows missed (charge, loop delay) gate
  nothing. Lock, faults (four caught) and every other row pass.

## Set-up and the two commands

Needed tools (on this machine kind): ngspice 45 with d_cosim and Icarus
(`ivlng`), Icarus Verilog 13, xschem, Magic, Netgen, KLayout, the sky130A
kit under `$PDK_ROOT`, Python 3 with pip, OpenROAD-flow-scripts
(`$FLOW_HOME`) for the flow, and `signoff`, the project's sign-off
command. Only a `signoff` verdict of SIGNOFF PASS is signed off.

- Main bench: `make event` (installs the Python packages, netlists the
  schematics, compiles the timer, draws the layouts, extracts the top and
  runs the event bench on it at tt; about two minutes).
- Tests: `make test` (the same set-up, then pytest on the measurement
  code, the model and the generators).

`.ci/run` installs, builds, runs `make test`, runs `signoff run` on each
configuration in `signoff/` (the front end's models configuration beside
one analog configuration per drawn cell and the top) and prints
`signoff/pending`. CI wall time: 1402 s (23 minutes) on a clean
clone with an empty HOME, 8 cores, 2026-12-24, commit 8863520 (run R14:
`make test` 302 passed; the front end's sign-off SIGNOFF OPEN, 41 of 43
items met, both open out of reach and pending; four planted faults caught
there and one in lshift's; each drawn cell and the top SIGNOFF PASS).

Other targets: `make signoff` (the whole sign-off), `make layout`, `make
layout-png`, `make extracted`, `make logic`, `make flow`, `make gatesim`,
`make datasheet`, `make plots`, and outside CI `make linearity`, `make
vex`, `make deviation`, `make lockup`, `make jitter`, `make crossings`.

The event bench's waveforms at tt (extracted top, `make event` then `make
plots` at commit 002a8a5's circuits, drawn by `docs/plot_event.py`), and
the drawn top (KLayout, `make layout-png`, drawn by `docs/quench_fe_png.py`;
above the whole top, the decap filling the right; below the 1.8 V area in
its guard rings):

![event bench at tt](docs/event_tt.png)

![the drawn top quench_fe](docs/quench_fe.png)

## Where things are

`xschem/` leaf cells; `spice/` the top; `layout/` one Magic Tcl script a
cell and the top, and the netlist scripts for LVS, the estimates and the
drawn top's simulation netlist; `benches/` sign-off decks, the bench
environment, the SPAD bench model, the timer's scenarios (`stim/`), the
measurement code (`measure/`), block benches (`blocks/`), the crossings,
the sweeps' tables (`vex/`, `lockup/`) and the deviation runs
(`deviation/`); `model/` the Python model, its bench's decks and its
scripts; `rtl/`, `tb/`, `flow/` the timer, its bench (RTL and gate level)
and its flow; `tests/` pytest (`tests/cases/` inputs written here,
`tests/faults/` the planted faults' patches); `signoff/` the
configurations, the locked limits' copy and the pending list; `docs/` the
datasheet and its generator, the review table (each finding F1-F8, R1-R5,
G1-G6, H1-H6 with its test and latest result), failures, the records
above, the attempts' records (`docs/attempts/`) and the plots; `doc/` the
design review record of the second review.
