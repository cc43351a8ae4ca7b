# ophis-quench

An active quenching front end for an external single-photon avalanche diode
(SPAD) in SKY130, product IP for a time-resolved single-photon sensor chip.
It senses the SPAD's anode through a protected voltage-mode stage (a 5 V
nfet_g5v0d10v5 cascode with its gate on the 1.8 V rail, feeding a skewed
1.8 V threshold inverter), sets an SR latch with no clock, and through
1.8-to-5 V level shifters and tapered 5 V chains drives a pfet quench
switch (anode to VQ) and an nfet reset switch (anode to ground),
break-before-make. A SystemVerilog timer at 200 MHz counts hold-off and
reset. The reset switch conducts only until the anode is reset: a 5 V
detector on the anode then lets it go, and an avalanche that starts after
that, still inside RESET, is quenched and counted at once. Because the
sense devices never see the anode swing, the excess bias is not capped by
the 1.8 V rail: the anode swings to VQ (4.75-5.25 V).

Status (run R18, `.ci/run` on a clean clone, below): every cell and the
top are drawn, DRC-clean and LVS-matched, each SIGNOFF PASS on its own
rows. The front end's rows, on the drawn top's extraction at five corners
and 40 mismatch samples, are all met but the own budget on the VDD peak at
power-up, out of reach after recorded attempts: SIGNOFF OPEN. An avalanche
that starts while the reset switch is on (in RESET or its tail) is
quenched within 3.28 ns of its onset at every corner (2.87 ns at tt),
against the specification's 4.0 ns (2.38 ns at reset code 3). A photon
that lands as RCH falls at the end of RESET's tail stresses no 5 V device
past 5.44 V at slow, 1.62 V, VQ 5.25 V, -20 C (own row, 25 onsets from
0.6 ns before to 0.6 ns after RCH's fall). The function row is met at
every corner. Two
departures from the specification are stated below, with their cost. What
is open is listed, with its best figure, in `signoff/pending` (CI prints
it); the history of each design failure is in `docs/failures.md`.

## Block diagram

```
 SPAD cathode = V_BD + V_EX (bench)        VQ (4.75-5.25 V)          VDD (1.62-1.98 V)
        |                                   |  decap (73 pF MOS, damped; 43 pF MIM on VDD, damped)
      SPAD (bench model)              +-----+------------------------------+
        | bond wire                   | qdrive: NA = NOT((IN + REAV) GRB)  |<- lshift q (QH) <- QIN = Q OR FORCE
 ANODE -+---------+-------------------| taper -> GQ -> pfet QSW            |
        |         |                   +------------------------------------+
        |         +-------------------| rdrive: Z = NAND(IN, GQ, one-shot, |<- lshift r (RH, RHB) <- RIN = RCH
        |                             |   DONEB) -> GR -> RSW; GR held low |
        |                             |   by RHB (no reset asked)          |
        |                             | anode detector (trip ~1 V) -> AL   |
        |                             | DONE: set when the anode falls     |
        |                             |   below the trip with RSW on,      |
        |                             |   cleared when IN falls            |
        |                             | REAV = DONE AND anode back above   |
        |                             |   the trip (an avalanche in RESET) |-> REAV to qdrive
        |                             | DONELB, REAVLB: shifted down to VDD|-> latch
        |                             +------------------------------------+
   sense: keeper | cascode (gate VDD, body = SENSE, deep-n-well p-well tied to VQ) -> SENSE
          SENSE: diode bleed + skewed low-Vt inverter -> DETB
   latch (inside an n-well ring on VDD and a p+ ring on VSS, with sense's 1.8 V part):
          clear: REL AND (DONELB OR FORCE) (REL wins until the anode is reset);
          set: det AND ARM, not while REL or RCH is high unless DONE (G2, H6),
          or a re-avalanche (REAVL, masked by FORCE) -> DOUT (also straight
          from REAVLB); QIN/QINB, RIN/RINB each fall after the other rises (G1)
   timer (SystemVerilog, 200 MHz): DOUT -> sync (fall, rise) -> hold-off -> REL, RCH
          (RCH falls one cycle after REL: RESET's tail, H6; a capture in RESET
          or its tail goes to HOLD with h at least 2); gate low or rst_n ->
          FORCE and REL; every output from a flop (REL through one inverter)
```

| cell | schematic | layout | what | area (um^2, run R18) |
|---|---|---|---|---|
| sense | `xschem/sense.sch` | `layout/sense.tcl` | keeper, cascodes (one 10-finger device in a 30 um^2 deep-n-well p-well), bleed, skewed threshold inverter, buffers | 551 |
| latch | `xschem/latch.sch` | `layout/latch.tcl` | set/reset latch with arm flag (armed by a seen-clear SENSE or once REL and RCH are low, H6); REL's clear and the RESET mask lifted once the anode is reset (DONELB); a re-avalanche (REAVLB) sets it and drives DOUT directly; QIN/QINB, RIN/RINB; DOUT held low by FORCE | 1249 |
| lshift | `xschem/lshift.sch` | `layout/lshift.tcl` | cascoded cross-coupled 1.8-to-5 V shifter, pair mirrored, a power-up pull-down that brings it up OUT low while VDD is absent (used twice, xlsq connected swapped) | 330 |
| qdrive | `xschem/qdrive.sch` | `layout/qdrive.tcl` | interlocked first gate (IN or REAV, and not GR), taper, QSW (pfet_g5v0d10v5 W = 64) | 701 |
| rdrive | `xschem/rdrive.sch` | `layout/rdrive.tcl` | interlocked first gate (IN, GQ, one-shot, not DONE), RC one-shot (5 V MOS capacitor) with discharge switch, taper, RSW (nfet_g5v0d10v5 W = 24), GR held low by RHB; the anode detector (trip 0.9-1.1 V), DONE and REAV, and their thick-oxide down-shifts to VDD | 3453 |
| decap | `xschem/decap.sch` | `layout/decap.tcl` | 13 pfet MOS capacitors (73 pF) VQ-VSSQ behind 3.6 Ohm; 32 MIM units (43 pF) VDD-VSS behind 3.3 Ohm, over them | 55624 |
| quench_fe | `spice/quench_fe.spice` | `layout/quench_fe.tcl` | the top: the leaves placed and wired by coordinates, an n-well ring (VDD) inside a p+ ring (VSS) round the 1.8 V area (H4) | 89378 |
| quench_timer | `rtl/quench_timer.sv` | `flow/` (stock flow) | synchroniser, hold-off and reset counters; a capture in RESET or its tail goes to HOLD (h at least 2) | - |

## Results

Run **R18**: `.ci/run` on a clean clone at commit efe7367 with an empty
HOME, 8 cores, 2026-12-25, nothing else running. The front end's rows at five corners (tt 1.8 V, VQ 5.0 V, 27 C; ss_cold 1.62,
4.75, -20 C; ss_hot 1.62, 4.75, 85 C; ff_cold 1.98, 5.25, -20 C; ff_hot
1.98, 5.25, 85 C) and 40 fixed-seed mismatch samples at tt, on the
**extracted layout**: the front-end benches simulate the drawn top
`quench_fe` as Magic extracts it (capacitance; parallel fingers merged and
sense's well junctions added by `layout/top_netlist.py`), thresh and jitter
the drawn sense, latch and lshift. The model rows are the **model**'s,
fitted on block runs of the extracted top. R18's front-end verdict is
SIGNOFF OPEN: all that fails is the VDD peak's own row, recorded out of
reach. Every row, figure and corner is in the datasheet
(`docs/datasheet.md`, generated from R18).

| row | limit | tt | worst (corner) | source | status |
|---|---|---|---|---|---|
| function_typical and function (event.ok: every photon detected once, quenched, held, reset, re-armed; photons 2 and 4 in RESET each give one DOUT and are quenched within 4.0 ns of onset) | = 1 at tt; = 1 at every corner | 1 | 1 at every corner | extracted layout | met |
| quench time, headline | <= 3.0 ns at tt | 2.08 ns | - | extracted layout | met |
| quench time (photons 1 and 3, armed) | <= 4.0 ns | 2.08 ns | 2.81 ns (ss_cold) | extracted layout | met |
| quench time of a photon in RESET or its tail, from onset (event photons 2 and 4, reset code 0) | <= 4.0 ns | 2.87 ns | 3.28 ns (ss_hot) | extracted layout | met (8.4-11.8 ns before the reset driver's detector) |
| the same at reset code 3 (modes) | <= 4.0 ns | 2.10 ns | 2.38 ns (ss_hot) | extracted layout | met (24.2 ns before the detector) |
| reset time | <= 5.0 ns | 2.62 ns | 3.54 ns (ss_hot) | extracted layout | met |
| sense peak | <= 1.95 V | 1.40 V | 1.65 V (ff_hot) | extracted layout | met |
| 5 V device stress | <= 5.5 V | 5.16 V | 5.41 V (ff_hot) | extracted layout | met (budget 5.4 V missed by 8 mV; pending) |
| own: 5 V stress of a photon landing as RCH falls (bench rch_fall: onsets 0.6 ns before to 0.6 ns after RCH's fall in 0.05 ns steps; slow, 1.62 V, VQ 5.25 V, -20 C); each photon counted and quenched; onsets placed | <= 5.5 V; = 1; <= 20 ps | - | 5.44 V (toff -0.2 ns); 1; 0.6 ps | extracted layout | met (5.53 V before this issue's qdrive change) |
| energy per event, from 1 ns before the onset to RESET's tail (the energy drawn when RCH falls and the pixel re-arms is not included) | <= 100 pJ at tt | 52.7 pJ | - | extracted layout | met |
| trip margin (DC) | >= 0.15 V at ss_cold | - | 0.399 V (ss_cold) | extracted sense, latch, lshift | met |
| threshold spread, one sigma, 40 samples | <= 25 mV | 6.11 mV | - | extracted sense, latch, lshift | met |
| mismatch, 40 samples at tt: function, quench, reset, sense peak, stress | as above | all 40 pass | 2.10 ns, 2.63 ns, 1.40 V, 5.19 V | extracted layout | met |
| hold-off code 1 / 8 / 15 | 0-10 / 35-45 / 70-80 ns | 8.99 / 44.0 / 79.0 ns | 9.87 / 44.9 / 79.9 ns (ss_hot) | extracted layout | met (0.13 ns left at code 1) |
| model charge error (photon 1) | <= 10 % at tt | 1.38 % | - | model against the extracted top | met |
| logic bench; flow violations; gate-level run | 0 | 0; 0; 0 | - | RTL (Icarus); stock ORFS sky130hd; routed netlist with SDF | met |
| flow slack, slow / fast | >= 0 | 0.070 / 0.206 ns | - | stock ORFS, 5 % derate, 200 MHz | met |
| stretch: charge per event | <= 3.0 pC | 2.72 pC | 3.44 pC (ss_cold) | extracted layout | missed (gates nothing); pending |
| stretch: jitter, an estimate from .noise | <= 10 ps | 0.265 ps | 0.742 ps (ss_cold) | extracted sense and latch | met |
| own: loop delay (F8) | <= 1.75 ns (1.5 at tt) | 1.63 ns | 2.43 ns (ss_cold) | extracted layout | missed (stretch); pending |
| own: VDD ring at a photon; VDD peak at power-up (G5) | <= 50 mV; <= 2.03 V | 35.6 mV; 1.85 V | 44.1 mV; 2.04 V (ff_cold) | extracted layout | ring met; peak **out of reach** (three records), pending |
| own: F1, F3, F5, G4 | docs/review.md | met | met at every corner | extracted layout | met |
| own: modes (gate toggles, code-3 RESETs with photons, clock stopped, both supply orders, a 2 pF SPAD at code 0, a slow VQ edge) | ok = 1 | 1 | 1 at every corner | extracted layout | met |
| own: VQ's current while VQ stands alone | <= 10 uA | 0.0219 uA | 0.0286 uA (ff_hot) | extracted layout | met |
| own: lock-up (H6): 500 Ohm SPAD, 3 pF board, photons across RESET at reset codes 0 and 3 | counted once and re-armed; both switches off with the anode up <= 4.0 ns | 1; 1.18 ns | 1; 1.97 ns (ss_cold) | extracted layout | met |
| own: the model's quench time | <= 4.0 ns | 2.07 ns | 2.78 ns (ss_cold) | model | met (transistors 2.08 / 2.81 ns) |

A photon in RESET carries more charge than an armed one (3.85 pC at tt,
4.29 pC at ss_hot, R18): its avalanche flows through RSW until the reset
driver's detector sees the anode rise past its trip. Count rate at hold-off
code 1 (model, `make linearity`): ceiling 66.7 Mcps at tt.

Five planted faults are caught: the cascode's gate on VQ (sense_peak) and
QSW a tenth as wide (quench_time, and the model's own quench row), each
patched into a leaf's schematic and layout alike and simulated on the
copy's extracted top, and the hold-off counter off by one (logic bench),
in `signoff/quench.toml`; one gate strap on the wrong net in lshift's
layout (LVS) in `signoff/lshift.toml`. All five caught in R18 (faults 4 of 4 in the front end's configuration, 225 s).

The drawn cells on their own (extracted layout, each cell's configuration
in run R18, each SIGNOFF PASS with zero DRC errors in KLayout and Magic
and an LVS match):

| cell | own row | limit | worst (corner) |
|---|---|---|---|
| sense | sense peak, anode ramped to VQ + 0.1 V | <= 1.75 V | 1.62 V (ff_hot) |
| sense | detection, anode 0.6 V -> DETB (stretch) | <= 0.52 ns | 0.590 ns (ss_cold): missed; pending |
| latch | set path DETB -> QIN (stretch) | <= 0.25 tt / 0.4 ns | 0.451 ns (ss_cold): missed; 0.303 ns tt: missed; pending |
| latch | late re-arm gives no DOUT (G2); no set in RESET's tail before the anode is reset; DOUT after RCH falls with DETB held low (H6) | <= 0.1 V; <= 0.1 V; <= 2.0 ns | 15.4 mV; 4.3 mV; 1.71 ns |
| latch | a re-avalanche in RESET (REAVLB) -> DOUT; a count in RESET once DONELB lifts the clear | <= 0.5 ns; <= 0.5 ns | 0.336 ns; 0.384 ns |
| lshift | quench edge INB -> OUTB rising | <= 0.8 ns (0.45 tt, stretch) | 0.560 ns (ss_cold); 0.338 ns tt |
| qdrive | IN (QH) -> GQ; REAV -> GQ | <= 0.5 ns; <= 0.5 ns | 0.263 ns; 0.255 ns |
| rdrive | IN -> GR; RSW on-time with the request held | <= 0.5 ns; >= 30 ns | 0.430 ns; 53.4 ns |
| rdrive | release: anode through 1.0 V -> GR through 1.0 V; anode at release; REAV and its down-shift; detector trip | <= 0.8 ns; <= 0.25 V; <= 0.3 ns each; 0.9-1.1 V | 0.689 ns; 0.043 V; 0.181 / 0.053 ns; 0.907 V (nearest bound) |
| decap | VQ droop, one quench's 8.75 pC; VDD ring, the anode's kick | <= 0.1 V; <= 50 mV | 77.9 mV; 37.0 mV |
| quench_fe | quench time, one photon, the drawn top alone | <= 4.0 ns | 2.82 ns (ss_cold) |
## Deviations from the specification

1. **The threshold inverter's nfet MN is the kit's low-Vt
   nfet_01v8_lvt; the specification names nfet_01v8** (design review of
   the drawn front end, H1). Reason: at 1.62 V, slow process and -20 C the
   cascode's threshold (its gate on the 1.8 V rail, as specified) and
   MN's own nearly fill the supply, so SENSE reaches MN's threshold late.
   Cost of the specified device, from run **D4** (`make deviation`: a copy
   of the tree with `benches/deviation/mn_nfet_01v8.patch`, MN as
   nfet_01v8 at the product's W 6.7 um and L 0.15 um in the schematic and
   the layout, event and thresh at five corners on both extracted tops;
   `docs/deviation.md`):

   | corner | event.ok | quench in RESET (ns) | loop delay (ns) | quench time (ns) | charge (pC) | trip margin (V) |
   |---|---|---|---|---|---|---|
   | tt | 1 -> 1 | 2.87 -> 2.87 | 1.63 -> 1.73 | 2.08 -> 2.18 | 2.72 -> 2.83 | 0.651 -> 0.582 |
   | ss_cold | 1 -> 1 | 2.92 -> 2.92 | 2.43 -> 2.81 | 2.81 -> 3.18 | 3.44 -> 3.73 | 0.399 -> 0.355 |
   | ss_hot | 1 -> 1 | 3.28 -> 3.28 | 2.23 -> 2.35 | 2.73 -> 2.85 | 3.32 -> 3.42 | 0.566 -> 0.514 |
   | ff_cold | 1 -> 1 | 2.36 -> 2.44 | 1.30 -> 1.42 | 1.71 -> 1.83 | 2.31 -> 2.46 | 0.801 -> 0.689 |
   | ff_hot | 1 -> 1 | 2.70 -> 2.73 | 1.38 -> 1.50 | 1.88 -> 1.99 | 2.45 -> 2.59 | 1.01 -> 0.901 |

   (product -> specified device, extracted layout.) Every row would still
   be met with nfet_01v8; the loop delay and the charge, already over
   their budgets at the slow corners, grow by up to 0.38 ns and 0.29 pC.
   A photon in RESET is decided in the 5 V domain and hardly moves.
2. **The quench driver tapers about 2.5 a stage, not fan-out four.** Three
   inverting stages (the interlock gate, an inverter, the GQ inverter)
   are set by the polarity, and QSW's width by its on-resistance (at least
   65 Ohm at ff, to damp the SPAD's tank); fan-out four with the same ends
   would leave a first gate of about 1 um. Cost of fan-out four
   (`docs/deviation_fo4.md`, `benches/deviation/qdrive_fo4.patch` on a
   copy, the qdrive block bench on the schematic at tt, run **D2** at
   commit 8863520, before the later changes to qdrive's first gate (REAV's
   input, the order of its series pfets) and MNX's width; not made again): the quench edge IN -> GQ 0.209 -> 0.283 ns, the release
   0.339 -> 0.518 ns; no other corner and no extracted copy was run.

## The records outside CI

Each file names its run (command, date, commit).
- **V4** `make vex` (`docs/vex.md`, .png; commit efe7367, the circuit of
  R18; extracted top): usable excess bias, where every photon of the
  event bench (four: two armed, two in RESET) is counted once, quenched
  within 4.0 ns of its onset and reset within 5.0 ns: 2 to 4.5 V at tt, ff_cold and ff_hot, 3 to 4.5 V at ss_cold and ss_hot
  (at 2 V a photon in RESET takes 4.17-4.34 ns at the slow corners; at 1 V
  4.13-4.91 ns at the others).
- **D4** `make deviation` (commit efe7367, the circuit of R18) and
  **D2** (commit 8863520): above. D4 also prints the dynamic headroom
  (H5) beside the trip margin.
- `make linearity` (`docs/linearity.md`, .png) and `make jitter`
  (`docs/jitter.md`, .png): both at commit 05cea35 (the working tree
  differed from that commit only in `signoff/pending`, hence the files'
  "+dirty"), before qdrive's series pfets were reordered and MNX widened
  and rdrive's MR6 widened, and not made again: jitter runs on the
  extracted sense and latch, which those changes did not touch; the
  linearity's transistor points ran on the whole top of that commit. Linearity: counts against Poisson arrival rate at
  hold-off codes 1, 8, 15 by the **model**'s rule on the clock's edges
  (formula and seeded Monte Carlo within 0.41 %; ceiling 66.7 Mcps at code
  1, tt); the **transistor** points at code 1 (extracted top, tt) count
  10, 17 and 27 DOUTs at 30, 100 and 300 Mcps, equal to the rule on the
  same arrivals, every count matched in order. Jitter: 0.309 ps rms at
  V_EX = 4 V, an estimate from `.noise` on the extracted sense and latch,
  the SPAD's own jitter not included.
- `make lockup` (`docs/lockup.md`, .png; commit b9dc20d): 70 runs,
  SPADs of 200 Ohm to 5 kOhm, 0.1 to 3 pF with up to 3 pF of board, V_EX 2
  to 4.5 V, photons across RESET at codes 0 and 3, five corners: every
  photon counted once and the pixel re-armed. **Of an earlier commit**,
  before this issue's reset driver: it was not run again (70 runs, about
  two hours). The lockup bench's own rows (500 Ohm SPAD, five corners) ran
  on the submitted code in R18.
- `docs/crossings.md` is of commit 002a8a5, earlier than the submitted
  code, and was not made again; one crossing rerun at x_ss_cold_high
  before this issue (signoff/pending: crossing_power_up_silent).

## Release

The release runs (`signoff run signoff/CELL.toml --release`, the locked
limits compared) were last made as run R15 at commit 8863520, before this
issue's change, and were not made again: then every drawn cell and the top
SIGNOFF PASS, and the front end's configuration SIGNOFF FAIL on the
function row alone, whose out-of-reach records signoff could not read. The
function row is now met at every corner (R18).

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
`signoff/pending`. Run R18 (commit efe7367, a clean clone, an empty HOME,
8 cores, nothing else running): `make test` 326 passed; each drawn cell
and the top SIGNOFF PASS; the front end SIGNOFF OPEN (the VDD peak's
out-of-reach row only); five planted faults caught; wall time 1816 s.
Run R19, the same at commit 04dd0b6 (the energy's wording in the
documents after R18), gave every figure of R18 again; 1864 s.

Other targets: `make signoff` (the whole sign-off), `make layout`, `make
layout-png`, `make extracted`, `make logic`, `make flow`, `make gatesim`,
`make datasheet`, `make plots`, and outside CI `make linearity`, `make
vex`, `make deviation`, `make lockup`, `make jitter`, `make crossings`.

The event bench's waveforms at tt (extracted top, run R18's event folder,
drawn by `docs/plot_event.py`; `make event` then `make plots` makes the
same from a fresh run): four photons, two armed and two landing in RESET,
each quenched and counted once. The drawn top (KLayout, `make layout-png`,
drawn by `docs/quench_fe_png.py`; above the whole top, the decap filling
the right; below the 1.8 V area in its guard rings):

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
G1-G6, H1-H6 and I22 with its test and latest result), failures, the records
above, the attempts' records (`docs/attempts/`) and the plots; `doc/` the
design review record of the second review.
