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

Status: every block is transistors, drawn in Magic Tcl and signed off on
its own (DRC in KLayout and Magic, LVS, its own rows on its extraction), and
the top `quench_fe` is drawn from them, with continuous guard rings round
its 1.8 V area, DRC-clean and LVS-matched. The specification's rows run on
the drawn top's extraction at every corner and over 40 mismatch samples;
all are met but photon 2's timing at ss_cold, a row that the analysis in
`docs/failures.md` shows out of reach (the lock marks it so), and one own
budget, the VDD peak at power-up. An arrival anywhere in RESET is counted
once and the pixel re-arms, for SPADs of 200 Ohm to 5 kOhm, 0.1 to 3 pF
with up to 3 pF of board, V_EX 2 to 4.5 V (`docs/lockup.md`). What is not
met or not built is listed in `signoff/pending` (CI prints it).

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

| cell | schematic | layout | what | area (um^2, run R11) |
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

Runs named here, all on this machine kind (8 cores), 2026-12-23:
- **R11**: `.ci/run` on a clean clone at commit 05cc615 with an empty HOME
  (the table's figures, below; the wall time under "Set-up"). The front
  end's rows at five corners (tt 1.8 V, VQ 5.0 V, 27 C; ss_cold 1.62,
  4.75, -20 C; ss_hot 1.62, 4.75, 85 C; ff_cold 1.98, 5.25, -20 C; ff_hot
  1.98, 5.25, 85 C) and 40 fixed-seed mismatch samples at tt. Figures from
  the **extracted layout**: the front-end benches simulate the drawn top
  `quench_fe` as Magic extracts it (capacitance; parallel fingers merged
  and sense's well junctions added by `layout/top_netlist.py`), thresh and
  jitter the drawn sense, latch and lshift; the model bench's figures are
  the **model**'s, fitted on block runs of the extracted top at each corner.
  The models configuration ends SIGNOFF OPEN: 41 of 43 items met; the two
  open are the function row at ss_cold (out of reach) and the own row
  review_g5_vdd_peak, both in `signoff/pending`. Four planted faults caught.
- **K2**: the lock-up sweep (`docs/lockup.md`, its run named there): 70
  runs, five corners, every case counted once and re-armed.
- **X7**: `signoff sim benches/crossings/crossings.toml latch_tb drivers_tb
  --corner x_ss_cold_high` (one crossing, this issue; `docs/crossings.md`
  is from make crossings at commit 002a8a5, before this issue's repairs).
Earlier runs (R1-R10, L5-L7, M5, X6, K1, V2) are named in `docs/failures.md`
and the git history; figures in square brackets below are the last whole
run before this issue's repairs (R10, commit 73f76c9).

| row | limit | tt | worst (corner) | source, run | status |
|---|---|---|---|---|---|
| function_typical (event.ok) | = 1 at tt | 1 | - | extracted top, R11 | met |
| function (event.ok) | = 1 | 1 | 0 (ss_cold) | extracted top, R11 | **out of reach** at ss_cold: photon 2's DOUT 1.32 ns after GR falls through 1.0 V (1 ns asked; 0.96 ns ss_hot, 0.78 ns tt) [1.34]; analysis and attempts in docs/failures.md; pending |
| quench time, headline | <= 3.0 ns tt | 1.99 ns | - | extracted top, R11 | met [2.17] |
| quench time | <= 4.0 ns | 1.99 ns | 2.72 ns (ss_cold) | extracted top, R11 | met [2.81] |
| reset time | <= 5.0 ns | 2.45 ns | 3.42 ns (ss_hot) | extracted top, R11 | met [3.02]; QSW now lets go on the shifter's slow edge (H3) |
| sense peak | <= 1.95 V | 1.39 V | 1.64 V (ff_hot) | extracted top, R11 | met [1.66] |
| 5 V device stress | <= 5.5 V | 5.14 V | 5.39 V (ff_cold) | extracted top, R11 | met, budget 5.4 V met [5.39] |
| energy per event | <= 100 pJ tt | 48.4 pJ | - | extracted top, R11 | met [44.1] |
| trip margin | >= 0.15 V ss_cold | - | 0.399 V (ss_cold) | extracted sense, latch, lshift, R11 | met [0.399] |
| threshold spread, one sigma over 40 samples | <= 25 mV | 6.1 mV | - | extracted sense, latch, lshift, R11 | met |
| mismatch: function, quench, reset, sense peak, stress (40 samples, tt) | as above | all 40 pass; worst 2.01 ns, 2.51 ns, 1.39 V, 5.15 V | - | extracted top, R11 | met |
| hold-off code 1 | 0-10 ns | 9.01 ns | 9.88 ns (ss_hot) | extracted top, R11 | met, 0.12 ns left [9.46, ss_cold] |
| hold-off code 8 | 35-45 ns | 44.01 ns | 44.88 ns (ss_hot) | extracted top, R11 | met [44.47] |
| hold-off code 15 | 70-80 ns | 79.01 ns | 79.88 ns (ss_hot) | extracted top, R11 | met [79.47] |
| model charge error (photon 1, model against the transistors) | <= 10 % at tt | 2.27 % | - | model against the extracted top, R11 | met (model 2.53 pC, transistors 2.59 pC) |
| logic bench failures | 0 | 0 | - | Icarus, R11 | met (RESET's tail in the reference) |
| flow violations | 0 | 0 | - | stock ORFS sky130hd, R11 | met |
| flow slack slow / fast | >= 0 | 0.078 / 0.210 ns | - | stock ORFS, R11 | met (5 % derate, 200 MHz) [0.277 / 0.197] |
| stretch: charge per event | <= 3.0 pC | 2.59 pC | 3.30 pC (ss_cold) | extracted top, R11 | missed (printed, gates nothing) [3.37] |
| stretch: jitter, an estimate from .noise | <= 10 ps | 0.27 ps | 0.74 ps (ss_cold) | extracted sense and latch, R11 | met (printed) |
| own: loop delay (F8) | <= 1.75 ns | 1.55 ns | 2.34 ns (ss_cold) | extracted top, R11 | printed, missed (budget 1.5 ns at tt too) [1.70, 2.40]; pending |
| own: VDD ring at a photon (G5) | <= 50 mV | 33.6 mV | 40.5 mV (ff_cold) | extracted top, R11 | met |
| own: VDD peak, power-up (G5) | <= 2.03 V | 1.854 V | 2.040 V (ff_cold) | extracted top, R11 | **missed** by 10 mV; pending |
| own: hold-off phases reached (G4) | <= 20 ps | 4.8 ps | 8.9 ps (ss_cold) | extracted top, R11 | met |
| own: F1, F3, F5 (thresh) | see docs/review.md | met | met at every corner | extracted sense, latch, lshift, R11 | met |
| own: modes (gate toggles, code-3 RESETs with photons, clock stopped, both supply orders, 2 pF SPAD at code 0, slow VQ edge) | ok = 1 | 1 | 1 at every corner | extracted top, R11 | met |
| own: VQ's current while VQ stands alone (modes_vq_slow, VDD down) | <= 10 uA | 0.017 uA | 0.023 uA (ss_hot) | extracted top, R11 | met, the anode held at VQ by QSW [320-423 uA, anode 0.18-0.45 V] |
| own: lock-up (H6): 500 Ohm SPAD, 1 pF + 3 pF board, V_EX 4 V, photons across RESET and its tail at reset codes 0 and 3 | every case counted once and re-armed; both switches off with the anode up <= 4.0 ns | 1; 1.12 ns | 1.90 ns (ss_cold) | extracted top, R11 | met [0 and 59.9 ns at tt, run K1] |
| own: the model's quench time | <= 4.0 ns | 1.96 ns | 2.67 ns (ss_cold) | model, R11 | met (transistors 2.00 / 2.72 ns) |
| own: gate-level run of the routed timer (SDF at ss 100 C 1.60 V) | 0 failures | 0 | - | routed netlist in Icarus, R11 | met |

The drawn cells on their own (extracted layout, each cell's configuration
in run R11; each also zero DRC errors in KLayout and Magic and an LVS match):

| cell | own row | limit | worst (corner) | range over its corners |
|---|---|---|---|---|
| sense | sense peak, anode ramped to VQ + 0.1 V | <= 1.75 V | 1.62 V (ff_hot) | 1.09-1.62 V |
| sense | detection, anode 0.6 V -> DETB (stretch) | <= 0.52 ns | 0.59 ns (ss_cold): missed | 0.08-0.59 ns |
| latch | set path DETB -> QIN (stretch) | <= 0.25 tt / 0.4 ns | 0.440 ns (ss_cold): missed; 0.295 ns tt | 0.225-0.440 ns |
| latch | late re-arm gives no DOUT (G2) | <= 0.1 V | 18 mV (tt) | 15-18 mV |
| latch | no set while RCH is high in RESET's tail (H6) | <= 0.1 V | 2.4 mV (tt) | 2.0-2.4 mV |
| latch | DOUT after RCH falls with DETB held low (H6) | <= 2.0 ns | 1.64 ns (ss_cold) | 0.72-1.64 ns |
| lshift | quench edge INB -> OUTB rising (xlsq connected swapped) | <= 0.8 ns (0.45 tt, stretch) | 0.560 ns (ss_cold); 0.338 ns tt | 0.236-0.560 ns |
| qdrive | IN (QH) -> GQ | <= 0.5 ns | 0.233 ns (tt) | 0.196-0.233 ns |
| rdrive | IN -> GR; RSW on-time with the request held | <= 0.5 ns; >= 30 ns | 0.305 ns (ss_hot); 53.2 ns (ff_cold) | 0.207-0.305 ns; 53.2-74.9 ns |
| decap | VQ droop, one quench's 8.75 pC; VDD ring, the anode's kick | <= 0.1 V; <= 50 mV | 78 mV (ss_cold); 37 mV (ff_cold) | 74-78 mV; 32-37 mV |
| quench_fe | quench time, one photon, the drawn top alone | <= 4.0 ns | 2.73 ns (ss_cold) | 1.64-2.73 ns |

Areas (um^2, run R11): sense 551, latch 986, lshift 330 (used twice),
qdrive 619, rdrive 1979, decap 55624, the top quench_fe 86638.

SENSE's capacitance (`.ac`, anode at VQ, tt): 43.5 fF on the schematic, of
which 11.3 fF is the p-well-to-deep-n-well junction estimated from the drawn
well (G3); Magic's extraction of the drawn sense gives 46.0 fF, and 57.2 fF
with the junction estimates added (run L5). Magic leaves the junction out
but counts the p-well's area over the deep n-well at 0.12 fF/um^2, 3.65 fF,
which the estimate counts again: the estimate is kept, about 6 % of SENSE
on the slow side. In the extracted top SENSE carries 14.8 fF of Magic's
wire and well capacitance (sense alone: 14.4 fF), plus the estimate's
11.3 fF (`make extracted` at commit 002a8a5, summed from
build/extracted/quench_fe_sim.spice).

The model, the sweep and the datasheet:
- `model/` reads like its equations (passive rise, detection at the trip,
  loop delay, active rise through QSW's fitted I-V, avalanche charge, the
  held avalanche of an arrival in RESET, dead time, count loss with an
  arrival in RESET counted once at RESET's end, jitter from `.noise`). Its
  `model` bench fits it on block runs of the extracted top at each corner.
  The fault that makes QSW a tenth as wide moves the model's quench time
  to 4.66 ns (by hand at tt; in CI as the fault qsw_tenth_model).
- `make linearity` (docs/linearity.md, .png): counts against arrival rate
  from 0.1 to 300 Mcps at hold-off codes 1, 8, 15. The formula and a seeded
  Monte Carlo agree within about 0.5 % (model). Three transistor points at
  code 1 count 10, 17 and 27 against the rule's 11, 20 and 36 on the same
  arrivals at 30, 100 and 300 Mcps: below the model at high rates since the
  benches take the routed timer's delay (signoff/pending:
  linearity_high_rate).
- The three records were last made from a clean clone at commit b0ce3e0
  (2026-12-23), each naming its run in its file.
- `make jitter` (docs/jitter.md, .png): 0.29 ps rms at V_EX = 4 V, an
  estimate from `.noise` on the extracted sense and latch. The SPAD's own
  jitter is not included.
- `make vex` (docs/vex.md, .png; extracted top): no swept excess bias
  passes at every corner, since ss_cold misses photon 2's 1 ns at every
  V_EX. tt and ss_hot pass at 4 and 4.5 V, ff at 3 to 4.5 V
  (signoff/pending: vex_range).
- `make datasheet` writes `docs/datasheet.md` from a whole sign-off run, the
  sweep and the cells' reports; no figure in it is typed in by hand (today's
  from CI's run R9, below, and make vex at a6e1852).

Review findings: `docs/review.md` lists each (F1-F8, R1-R5, G1-G6, H1-H6) with its
test and latest result; `docs/failures.md` each design failure met;
`docs/crossings.md` the crossing runs. Five planted faults are caught: in
`signoff/quench.toml` the cascode's gate on VQ (sense_peak) and QSW a tenth
as wide (quench_time, and again against the model's own quench row), each
patched into a leaf's schematic and layout alike and simulated on the
copy's extracted top, and the hold-off counter off by one (logic bench);
in `signoff/lshift.toml` one gate strap on the wrong net in lshift's
layout (LVS).

The event bench's waveforms at tt (extracted top, `make event` then `make
plots` at commit 002a8a5's circuits, drawn by `docs/plot_event.py`), and the drawn top (KLayout, `make layout` then `make
layout-png`, drawn by `docs/quench_fe_png.py`; above the whole top, the
decap filling the right; below the 1.8 V area in its guard rings):

![event bench at tt](docs/event_tt.png)

![the drawn top quench_fe](docs/quench_fe.png)

## Set-up and the two commands

Needed tools (on this machine kind): ngspice 45 with d_cosim and Icarus
(`ivlng`), Icarus Verilog 13, xschem, Magic, Netgen, KLayout, the sky130A
kit under `$PDK_ROOT`,
Python 3 with pip, OpenROAD-flow-scripts (`$FLOW_HOME`) for the flow, and
`signoff`, the project's sign-off command. Only a `signoff` verdict of
SIGNOFF PASS is signed off; today it ends in SIGNOFF OPEN (every failure is
on the pending list).

- Main bench: `make event` (installs the Python packages, netlists the
  schematics, compiles the timer, draws the layouts, extracts the top and
  runs the event bench on it at tt; about two minutes).
- Tests: `make test` (the same set-up, then pytest on the measurement code).

Other targets: `make signoff` (the whole sign-off, about 15 minutes on 8
cores), `make layout`, `make extracted` (the LVS netlists without the
estimate capacitors, sense's extraction with its well junctions, and the
drawn top's simulation netlist: signoff's extraction with parallel fingers
merged, the two switches named for the benches' probes and sense's
junction estimates added, `layout/top_netlist.py`), `make
crossings` (outside CI), `make logic`, `make flow` (the stock flow, STA, and the timer's
gate-level run with its SDF), `make gatesim` (that run alone, after the
flow), `make vex`, `make lockup` (the lock-up sweep, docs/lockup.md),
`make linearity`, `make jitter` (outside CI),
`make datasheet`, `make plots`. `.ci/run`
installs, builds, runs `make test`, runs `signoff run` on each configuration
in `signoff/` (the front end's models configuration and one analog
configuration per drawn cell and the top), and prints `signoff/pending`.

CI wall time: 1647 s (27 minutes) for the whole of `.ci/run` on a clean
clone with an empty HOME, 8 cores, 2026-12-23, commit 05cc615 (run R11:
`make test` 220 passed; the front end's sign-off SIGNOFF OPEN on the
extracted top, 41 of 43 items met, the two open the out-of-reach function
row at ss_cold and the VDD peak, both pending; each drawn cell and the top
SIGNOFF PASS; four planted faults caught in the front end's configuration,
one in lshift's). The datasheet (`docs/datasheet.md`) is still the one
generated from run R10, before this issue's repairs; it is made again in
the next issue. The aim is 30 minutes.

## Where things are

`xschem/` leaf cells; `spice/` the top; `layout/` one Magic Tcl script a
cell and the top, and the netlist scripts for LVS, the estimates and the
drawn top's simulation netlist;
`benches/` sign-off decks (`event`, `thresh`, `holdoff`, `jitter`, `modes`,
`modes_order`, `modes_spad`, `modes_vq_slow`, `lockup`), the bench environment, the SPAD bench model,
the timer's photon schedulers and scenarios (`benches/stim/`) and the
measurement code (`benches/measure/`); `benches/blocks/` block benches (one
per drawn cell, drivers, timer through d_cosim); `benches/crossings/` the
crossings' configuration and table; `benches/vex/` the sweep's table;
`model/` the Python model, its bench's decks and its scripts (linearity,
jitter, transistor points); `rtl/`, `tb/`, `flow/` the timer, its bench
(RTL and gate level) and its flow; `tests/` pytest (`tests/cases/` inputs written here,
`tests/faults/` the planted faults' patches); `signoff/` the configuration,
the locked limits' copy and the pending list; `docs/` the datasheet and
its generator, review table, failures, crossings, sweep, linearity,
jitter, plots; `doc/` the design review record of the second review.
