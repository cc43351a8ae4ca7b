# Design failures

Each failure met while building ophis-quench: what failed, its cause, its fix.
Figures are from the block's own bench (named) unless another run is named.

## Level shifter (`lshift`), bench `benches/blocks/drivers_tb.sp`
- **pfet |Vgs| reached 5.64 V at tt.** The unloaded output was kicked to
  -0.6 V when its 1.8 V input fell, through the pull-down's gate-drain
  capacitance. Fix: cascodes with their gates on VDD over the pull-downs, and
  buffered outputs.
- **Too slow after that fix (0.51-0.54 ns at tt against 0.45).** The cascode's
  capacitance and the 25 fF load sat on the latch node. Fix: the latch nodes
  are buffered, pull-downs widened to the input-capacitance budget (W = 14),
  pfets W = 1.5, skewed buffers.

## Quench driver (`qdrive`), same bench
- **NOR node rose 0.19 V above VQ at ff (gate-body stress 5.43 V).** The fast
  OUTB edge of the level shifter coupled through the NOR pfets' gate
  capacitance while they were still on. Fix: weaker OUTB pull-up (W = 1).
- **GQ dipped 0.6 V at ff_hot as the anode fell at reset: 3.3 uA
  shoot-through.** QSW's gate-drain capacitance pulled GQ down. Fix: GQ
  pull-up W 12 -> 20.

## Reset driver (`rdrive`), same bench
- **RSW gate-drain stress 5.405 V at ff_cold at release.** When QSW turns off
  its channel charge lifts the anode about 0.1 V above VQ while GR dips
  -0.065 V. Fix: GR pull-down W 3 -> 16 (5.388 V).
- **One-shot output kicked to -0.22 V when its capacitor was emptied
  (5.47 V stress, low R/C at -20 C).** The slow inverter's long nfet injected
  its channel charge. Fix: that nfet L 2 -> 1, W 0.5 -> 0.42; the NAND's
  one-shot nfet W 4 -> 8; R1 52 -> 62 um long to restore the on-time.
- **The kit's nfet_g5v0d10v5 at W = 20 nf = 4 and W = 18 nf = 3 fails the
  model's parameter check (Pclm < 0) and aborts the run.** Fix: W = 20 nf = 2.

## Bench environment (`benches/frontend_env.sp`)
- **A 5 ns VQ power-up ramp rang the bond wire against the 73 pF decap:
  5.49 V stress near 7.5 ns.** Fix: the bench ramps VQ over 15 ns (the
  datasheet will give the slowest edge the IP needs).

## Timer (`rtl/quench_timer.sv`), flow `flow/run.sh`
- **Setup missed at the slow corner (-0.24 ns).** The half-cycle path from
  the falling-edge synchroniser flop into the counter's load mux is 2.5 ns by
  design (code 1 decides REL from it). Fix: in ARMED the counter loads at
  every edge; only state, REL and RCH depend on that flop (+0.277 ns).
- **The routed netlist cannot be read back by Icarus.** The flow writes the
  port `force` unescaped, a Verilog keyword, and sorts the ports. Open: a
  gate-level simulation of that netlist must connect by name and rename the
  port in a run-time copy (listed in signoff/pending).

## Logic bench (`tb/quench_timer_tb.sv`)
- **Every compare reported X/Z in the first run.** Icarus's `$isunknown` on a
  concatenation of wires returned true for known values. Fix: an XOR
  reduction compared with 1'bx.
- **DOUT-to-REL measured 10 ps long; a photon of one test still in flight at
  the next.** Fix: REL's own edge time; an idle wait before each directed
  test.

## Flow script (`flow/run.sh`)
- **OpenROAD crashed (signal 11) on the fan-out count, and a slack read in
  seconds printed 0.0000.** sky130hd has no fan-out limit, and
  `sta::worst_slack_cmd` returns seconds. Fix: no fan-out count;
  `sta::worst_slack -max/-min`.

## Sense (`sense`), bench `benches/thresh.sp`
- **DETB overshoot and slow detection.** A single-stage inverter with a long
  pfet (L = 10) on SENSE coupled its gate charge into DETB (0.47 V above
  VDD); detection took 1.3 ns at tt and never happened at ss_cold. Fix: a
  two-stage detector with a short pfet, a pull-up limiter and buffers.
- **Clamp too low or undefined.** A bleed nfet with its gate on VDD drew
  microamps and pulled the clamp to 0.70 V at ss_cold; a bleed pfet with its
  gate on VSS drew only pA, leaving SENSE to leakage. Fix: a diode-connected
  5 V nfet bleed (the clamp tracks the cascode's Vth).
- **SENSE too slow at ss_cold.** A W = 2 cascode could not charge SENSE near
  its threshold. Fix: W = 10 in 5 fingers; partly, see "Photon 2 at the slow
  corners" below.
- **The kit's 5 V nfet at L = 0.5 with 4 um or more a finger (or W = 20 in
  10 fingers) stops ngspice at ss, -20 C (BSIM4: Pclm negative).** Kept at
  2 um a finger.
- **The kit's p-well to deep-n-well diode on SENSE collapsed the transient
  time step** (35,000 points in 2 ns of the event bench; "IKR too small").
  Removed from the schematic then; since the review of the first circuit (G3)
  the junction is in the schematic as a capacitor from the kit's cj and cjsw
  at the drawn well (see "Corners closed with margin").
- **Slow re-arm (3.1 ns at ss_cold).** The threshold nfet's gate-drain
  capacitance kicked X to -0.37 V when SENSE fell. Fix: a narrower nfet and
  a stronger limiter (1.0 ns).
- **A re-arm boost (a pfet gated by SENSE and DETB) was discarded:** it
  forms a three-inversion loop that raised the trip and could oscillate.

## Latch (`latch`) and level shifters: 5 V stress at ff (event bench)
- **5.60 V gate-drain on the level shifters' cross-coupled pfets at ff_cold
  and ff_hot (limit 5.5), run R1.** The latch's falling output (QINB at
  detection, QIN at release, likewise RINB/RIN) led its complement's rise;
  its gate-drain kick drove the shifter's low node to -0.3 V while the other
  node sat at VQ + 0.09 V. Attempts: (1) slower falls on QIN, RIN, RINB only:
  5.60 V (the QINB kick remained); (2) QINB's pull-down weakened: 5.53 V,
  loop delay +0.1 ns; (3) QIN made NAND(QB, FORCEB) with QINB = NOT QIN and
  RINB = NOT RIN, so each rising output leads its complement's fall, with
  weak pull-downs: 5.48-5.49 V, adopted; (4) falls slower still (L = 0.5):
  5.44 V but 7 false DOUTs at ss_hot (the release edge outlasted the 5 ns
  RESET) - reverted to (3). Margin at ff_cold is 10 mV (run R2).

## Bench and measurement
- **The stress figure found no 5 V device.** The netlist reader split the
  kit symbols' quoted junction formulas into nodes. Fix: quoted and braced
  values are dropped before the nodes are read (test with such a line).
- **Every deck that set `.temp 27` voided its runs at the other corners.**
  signoff sets the temperature. Fix: no `.temp` in sign-off decks.
- **d_cosim printed "time reversal in Icarus Shim VPI" in the holdoff run,
  voiding it.** ngspice rejected an analog step after the timer had advanced
  to an input event 10 ps past the clock crossing (every step back seen was
  under 10 ps, at 1 ps resolution). Fix: the timer's resolution is 10 ps, and
  d_cosim tolerates a step back of one tick.

## Lock-up after a photon early in RESET (H6), bench `benches/lockup.sp`
- **The pixel locks up at tt with a SPAD of 500 Ohm (1 pF + 3 pF board,
  V_EX 4 V).** `signoff sim signoff/quench.toml lockup --corner tt` at
  commit f365af2's circuit: lockup.ok = 0, code0_ok = 0, code3_ok = 0,
  dead_ns 59.9 ns (limit 4), 22 DOUT rises for 32 photons. The cases that
  lock are the photons 1.45 ns and 2.65 ns after REL's rise at reset codes 0
  and 3, and 2.44 ns (the middle of a code-0 RESET); the photons at 4.2 ns
  (code 0), 10 ns (code 3), just before REL falls and at REL's fall are
  counted once. Code 0, photon at 2.65 ns: RSW holds the anode at 0.58 V
  with 6.8 mA, just above the 0.574 V trip, so DETB stays low and the arm
  flag (G2) never sets; when GR falls the anode rises unswitched to 3.94 V,
  where the avalanche falls under the latching current and stops; the SPAD
  is left about 0.06 V above breakdown, both switches off, no DOUT, and the
  next armed photon gives no DOUT. The pixel stays so until the scenario's
  gate release (60 ns later; without it, until the gate toggles). Cause:
  the latch arms only after SENSE is seen clear, and nothing counts or
  quenches an anode still up when RESET ends.
- **The rule (RESET's tail).** The timer holds RCH, the reset switch's
  request, one clock cycle past REL's fall. The latch may set from REL's
  fall if SENSE was seen clear during RESET (G2's arm flag), and its arm
  flag also sets once REL and RCH are both low (ARMB = NOT(FORCEB * QB *
  (DETB + ARM + RELB * RX))). An anode only slow to reset gets one more
  cycle of RSW and arms when it clears (a late re-arm still never counts);
  an anode still above the trip when RCH falls can only be an avalanche
  held through RSW, and is counted and quenched. A capture in the tail
  holds at least one cycle with RCH low, so QSW turns on before REL rises
  again (otherwise, at code 0 or 1, RSW would hold the avalanche into the
  next RESET and count it once a RESET). The bound is the clock's: the same
  at every corner, where a one-shot or an RC in the latch would spread with
  the process; it needs no 5 V-to-1.8 V signal from rdrive. Logic bench:
  failures = 0; the RTL of before fails it (4594 failures), and so does the
  tail without its one-cycle hold at code 0 and 1 (74).
- **First cut: the count at RCH's fall passed at ss_cold but not at tt**
  (lockup at tt: code0 `before`, code3 `middle` and `before` missed, "DOUT:
  anode not within 0.3 V of VQ within 4 ns"). At tt the held anode (0.58 V)
  sits at the trip, DETB flickers high once, the flag arms, and the latch
  sets at REL's fall, five nanoseconds before RCH lets RSW go: QSW waited
  for the interlock.
- **Second cut: a detection ended the tail's reset request** (RX =
  NAND(RCH, QINB), RINB = NOT(RCH * QINB * RIN), G1's edge order kept;
  QINB rather than QB, whose fall is on the quench path: QB took the
  latch's set path at ss_cold from 0.438 to 0.470 ns, QINB 0.443 ns).
  lockup passed at tt and ss_cold but missed at ss_hot (code0 `extra`,
  code3 `middle`, `before`, `extra`: the same miss): the release path
  through QIN, QINB's and RIN's deliberately slow falls (G1), the reset
  shifter's slow edge and rdrive took 2.9 ns from DOUT to GR's fall, and
  the anode reached VQ 4.8 ns after DOUT. Reverted.
- **Kept: no set while RCH is high** (ENB = NAND(RELB, ARM, RX), and MNA's
  gate on ENB so that Q is held low whenever it may not set): a photon
  held above the trip in RESET or its tail is counted at RCH's fall, when
  GR falls by RESET's own path and QSW follows within the interlock.
- **Result (extracted top, `signoff sim signoff/quench.toml lockup`):**
  lockup.ok = 1 at all five corners, every case counted once and
  re-armed; the longest time with both switches off and the anode up
  0.79-1.82 ns against 4 ns (59.9 ns before; run R11 in the README: 0.82-
  1.90 ns, after the shifter's power-up pull-down). The latch alone
  (`latch_alone_tb`, own rows tail_no_count and tail_count): no set while
  RCH is high (2.5 mV), DOUT 0.71-1.63 ns after RCH's fall (ff_cold,
  ss_cold; 2 ns row), the arm flag's four series nfets at minimum width
  being most of it. Cost: every RESET keeps RSW one cycle longer (dead
  time + 5 ns), and an arrival in RESET holds its avalanche through RSW a
  cycle longer (photon 2's charge at tt 8.3 -> 17.9 pC; not a row: the
  charge rows judge armed photons).

## DOUT from the set term (review part 4), and DOUT at power-up
- **DOUT = NOT(QB * (DETB + ENB))**: DOUT rises from DETB's fall while the
  latch is armed and REL is low (ENB low), two stages before QB falls; ENB
  rather than the review's ARMB, since with ARMB a photon held above the
  trip during RESET would raise DOUT while REL holds the latch clear, and
  the timer, which ignores RESET, would then see no rising edge. Photon 2's
  DOUT after GR: ss_cold 1.339 -> 1.319 ns, ss_hot 0.984 -> 0.944 ns, tt
  0.794 -> 0.776 ns (extracted top; the review's copy gave 1.230 ns at
  ss_cold). The set term loads DETB (W 3 + 1) and the pull-down, as two
  branches, QB: the latch's set path at ss_cold 0.416 -> 0.443 ns (stretch
  row, printed). Smaller set-term devices (W 2 / 0.42) gave back photon 2
  (1.344 ns) and no loop delay (1.506 against 1.509 ns at tt): not kept.
- **The set term took DOUT at power-up from about 0.2 V to 0.35 V**
  (latch_alone_tb at tt, drawn latch, 2 ns VDD ramp; the own crossing row
  is 0.1 V): REL and FORCE follow VDD up, while QB lags (0.81 V at VDD =
  1.26 V) and ENB and the set term's pfets sit near VDD/2. Fix: MNF2, an
  nfet on FORCE holding DOUT low in OFF: 0.16-0.18 V on the drawn latch (tt,
  ss_cold, ff_cold). Attempts on a scratch copy of the schematic at tt
  (before MNF2: 0.192 V): MNF2 W 1 / 2 / 3: 0.112 / 0.109 / 0.109 V; as a
  low-Vt nfet W 1 / 2: 0.100 / 0.101 V. Below VDD = 0.7 V the nfet is off and
  DOUT follows about 15 % of VDD through its drains' coupling to the n-well
  on VDD during the bench's 2 ns ramp, so the 0.1 V bound is not reached
  (signoff/pending: crossing_power_up_silent).
- **The scenario crashed vvp under d_cosim** (an assertion in
  of_JOIN_DETACH), from bounded waits built with fork, join_any and disable
  fork in automatic tasks. Fix: no fork; each wait's bound is a nonblocking
  update scheduled ahead with the wait's own number.
- **Each case's first photon fell in the case before it.** The scenario set
  the case number and fired in the same instant, and both reach the analog
  side through d_cosim's delay at once, so the post script counted the
  photon in the earlier case (two photons in the reference, none armed).
  Fix: 1 ns between a case's number and its first photon.

## Photon 2 at the slow corners (function row at ss_cold and ss_hot)
- **event.ok = 0 at ss_cold and ss_hot, run R1 and R2 .** Photon 2, which
  lands in RESET and is released when RSW lets go, gives DOUT 1.6-1.8 ns
  after GR falls; the event.ok definition asks 1 ns. At 1.62 V SENSE reaches
  only VDD - Vth(cascode), about 0.78 V, within a nanosecond, while the
  threshold nfet's own Vth is about 0.65 V, so the detector has almost no
  overdrive. Attempts: (1) threshold nfet L 0.5 -> 0.25, W 4 and 8: 0.05 to
  0.1 ns gained, adopted at W = 4; (2) detector buffers skewed (first high,
  second for a fast DETB fall): a further 0.05 ns at ss, adopted; photon 2's
  margin at tt is 0.17 ns; (3) a second cascode in parallel: photon 2's DOUT
  1.77 -> 1.50 ns after GR at ss_cold, loop delay 2.56 -> 2.36 ns, sense peak
  at ff_hot 1.53 -> 1.63 V; adopted. After the three, run R3: ss_hot met
  (0.95 ns), ss_cold 1.50 ns, with GR timed through 0.5 V. GR is now timed
  through 1.0 V, an upper bound of RSW's threshold and the stricter reading:
  ss_hot 0.97 ns, ss_cold 1.52 ns. Open (signoff/pending); the next levers
  are less SENSE capacitance (the cascodes' own gate-source capacitance now
  dominates) and a detector whose threshold device is not starved at 1.62 V.

## Corners closed with margin (issue "Corners and mismatch closed with margin")

### VDD decap (`decap`), event bench at ff_cold (G5)
- **The undamped 22 pF MIM rang against the VDD and VSS bond wires**
  (second review of the circuit, G5): 2.078 V at power-up, 117 mV
  peak-to-peak before photon 1 and 69 mV at it. Attempts, each a copy of the
  ff_cold run with the decap changed: (1) 22 pF behind 9.6 Ohm (Q ~ 1):
  2.020 V at power-up, but 86 mV at each photon, since the anode's 3 V /
  0.3 ns edge pushes ~6 mA through the pad and the 5 V bodies into VSS and
  the resistor sits in that path; (2) 22 pF behind 4.8 Ohm: 68 mV;
  (3) 43 pF (two MIMs) behind 4.8, 6.9 and 3.4 Ohm: 48.5 / 59.6 / 41.5 mV at
  a photon, 2.033 / 2.027 / 2.038 V at power-up; (4) 65 pF behind 3.4 Ohm
  and split RC snubbers (22 pF undamped + 22 pF at 6.8 Ohm; 22 pF at 2.4 +
  22 pF at 13.6 Ohm): 33-44 mV at a photon, 2.038-2.049 V at power-up.
  Adopted: 43 pF, cap_mim_m3_1 and cap_mim_m3_2 stacked in one footprint,
  behind 3.4 Ohm (41.5 mV at a photon, budget 50). The power-up peak,
  2.038 V at ff_cold against the architecture's 2.03 V, stays open: it
  comes from the bench's 7 ns VDD ramp, whose current (C dV/dt ~ 12 mA) the
  bond wires carry on when the ramp ends; more damping costs the per-photon
  ring. (5) With the VQ side as MOS capacitors (below) a photon's kick into
  VDD - VSS halved, so RDD 3.3 -> 8.0 Ohm (L 1.65 -> 4) was tried, drawn
  and run whole: 2.023 V at power-up and 25.9 mV at a photon at ff_cold in
  the event bench, but the decap's own bench (its 6 mA kick, with none of
  the front end's own capacitance on VDD) rang 51.5 mV at ss_cold against
  its 50 mV row; reverted. Listed in signoff/pending with its figure.
  (6) Issue "The model's count rate, the stated deviation, the excess-bias
  table and the release": RDD 6.1 Ohm (W 24 -> 13) on a scratch copy of the
  drawn top: 2.0299 V at power-up but 57.7 mV at each photon at ff_cold
  (40.5 mV at 3.3 Ohm); not kept. The three attempts' records are
  docs/attempts/review_g5_vdd_peak_1.md to _3.md, named by the own row's
  out_of_reach.

### 5 V stress at ff_cold after G1 (event bench)
- **5.3986 V on rdrive's MNG (|Vgb|) at ff_cold, the architecture's budget
  5.4 V, after the latch's G1 fix took the shifters' low nodes from
  -0.235 V to -0.07 V.** The rest is supply bounce at photon 1's anode edge:
  VQ and VSSQ move up together by ~0.1 V while VSS dips 0.07 V, and MNG's
  gate sits at VQ over a body on VSS. Tried, each a copy of the ff_cold run:
  VQ decap 73 -> 110 and 146 pF with 2-3 Ohm (5.389-5.394 V, VDD ring up to
  54 mV: the vpp caps' shield sits on VSS); a 10-30 pF capacitor between
  VSS and VSSQ (5.384 V, VDD ring 62-74 mV). Neither kept: the VQ decap
  stays 73 pF behind 3.7 Ohm; on-chip VQ droops 0.045 V per quench at
  ff_cold (budget 0.1 V).

### Hold-off bench (G4)
- **A deck cannot rerun the timer after `reset`:** a first transient
  measuring the photon-to-DOUT delay, then `alterparam` and `reset`, left the
  d_cosim instance with 0 of its 10 inputs ("mismatched XSPICE/co-simulator
  input counts") and the timer dead in the second run. Fix: the photon
  scheduler runs in Verilog beside the timer (benches/stim/holdoff_top.sv)
  and takes the delay from a calibration photon of the same run.

### Modes benches
- **Photons fired 0.2 ns after RCH rose found the anode still at VQ** (the
  SPAD below breakdown), so no avalanche in RESET was tried. Fix: fired 4 ns
  into the RESET, after RSW has brought the anode down (slowest reset 3.0 ns).
- **The reverse supply order raised DOUT at 4.8 ns** when VDD ramped from
  0 ns: the timer's outputs stand at 0 until its first event (the clock edge
  at 4.95 ns), so REL was low while the latch powered up. Bench fix: VDD
  ramps from 10 ns, once the timer is in its reset state (REL high).

### Latch (`latch`), G1 and G2, bench `benches/blocks/latch_tb.sp` and event
- **G1: QINB = NOT QIN and RINB = NOT RIN let the shifters' falling input
  lead at release and at RESET's end:** xlsq's low node kicked to -0.235 V,
  5.4945 V on its cross-coupled pfet at ff_cold. Fix: QIN = NOT(QB FORCEB
  QINB), QINB = NOT((Q + FORCE) QIN), RIN = NOT(RX RINB), RINB = NOT(RCH
  RIN): each output's fall waits for its complement's rise. The rising input
  now leads on all four edges (0.20-0.52 ns at ff_cold, 0.42-0.81 ns at
  ss_hot); lowest shifter node -0.073 V; stress 5.415 -> 5.399 V at ff_cold
  with the VDD decap of G5.
- **G2: at reset code 0 a DETB still low when REL fell set the latch
  falsely** (the old latch in latch_tb: DOUT 1.80 V). Fix: an arm flag set by
  DETB high and cleared by Q or FORCE (clear wins) gates the set path, ENB =
  NAND(RELB, ARM); a late re-arm only delays arming (DOUT at most 0.1 mV in
  that case at tt, ss_hot, ff_cold).
- **Loop delay +70 ps at ff_cold in the first cut:** the QINB fall, on the
  quench path, had gained a series nfet. Fix: MN7 L 0.3 -> 0.15, W 0.42 ->
  0.6; with the edge order guaranteed a faster fall no longer costs stress.
- **Hold nfets with QB's nfet on top: qin_delay 1.062 ns at ss_cold.** Its
  capacitance hung on Q until QB fell. Fix: DETB's nfet on top, the arm
  nfet small.
- **reset_ns 3.12 ns at ss_cold with QINB's early pull-up at W 0.84/1.5:**
  QINB crept up and the shifter waited for QIN's fall. Fix: MP7B W = 4 on
  the VDD side, MP7A W = 2 (2.25 ns).
- **Open: thresh.qin_delay_ns 19 ps slower at ss_cold (1.022 -> 1.041 ns)**
  through the set path's gating, though event.loop_ns is 25-30 ps shorter at
  every corner measured.

### Decap drawn (`decap`), and the MOS capacitors it needed
- **The kit's vpp cells cannot pass the flow's DRC and LVS:** the
  pol1m1m2m3m4m5_noshield cell fails li.1/li.3 inside itself in both
  KLayout's and Magic's rules, and Magic's sky130 extraction gives no device
  for any vpp cell, so no layout with one matches its schematic (found while
  drawing rdrive, whose one-shot used one). Fix: the VQ decap is made of 5 V
  pfet MOS capacitors (gate on VSSQ, channel and n-well on VQD: both plates
  in the VQ domain, and the stress figure judges them); rdrive's one-shot
  capacitor likewise (see rdrive).
- **With MOS capacitors the benches lost their time step** ("Timestep too
  small", often "trouble with node vq_b", VQ's bond-wire node) at photon
  onsets, where the SPAD model switched in 20 ps: 65 devices of W = 100
  L = 4 at ff_cold; 13 of W = 500 L = 4 at tt and ss_cold; 13 of W = 1000
  L = 2 at ss_hot, ff_cold, ff_hot. Attempts: rshunt = 1e12 (two corners
  still failing); trapezoidal integration (the five corners ran, but the
  crossings, holdoff at ss_cold and modes at tt then failed, modes with
  "time reversal in Icarus Shim VPI"). Fix, in two parts: (1) the SPAD
  model's set and hold conditions made smooth steps (benches/spad.sp), after
  which every crossing ran; (2) the timer's d_cosim output delay 10 -> 100 ps:
  every failure left came right after the log's "XSPICE time is behind
  vtime", the analog solver stepping back behind the co-simulator, and with
  100 ps none of those appear (holdoff at ss_cold, 1055 ns: 13 such steps
  with 10 ps, none with 100 ps). The benches are back on gear.
- **MIM units join only within a column:** the generator's 8 x 4 array came
  out as eight capacitors in LVS. Fix: the columns joined on metal 4 (top
  plates by stubs to a bus above, bottom plates through their pickup strips
  to a bus below); a metal-3 strip along the array's edge broke capm.11 (1.34
  um from a MIM to unrelated metal 3).
- **via3 drawn 0.2 um failed via3.1:** Magic's via3 layer includes its
  enclosure: drawn 0.32 um.

### Reset driver drawn (`rdrive`)
- **The vpp one-shot capacitor could not be signed off** (the kit cell fails
  li.1/li.3 inside itself; Magic extracts no device from it). Fix: a 5 V
  nfet MOS capacitor, W = 140 nf = 10 L = 4 (about 1.7 pF on), which DRCs
  clean and matches in LVS. It holds little charge below threshold, so the
  on-time is about 0.45 RC: 48-70 ns over the corners on the schematic,
  53-75 ns extracted (>= 30 ns asked); recovery 0.70-1.11 ns.
- **IN's lane coupled into OSOK:** 0.8 um apart, 0.88 fF; IN's fall at
  RESET's end kicked OSOK to -0.15 V, 5.44 V on MPC at ff_cold (extracted
  drivers bench). Partial fix: OSOK on its own lane (0.65 fF, 5.41 V at
  ff_cold, 5.435 V at ff_hot on the extracted cell; schematic 5.389 /
  5.379 V). Open against the 5.4 V budget (limit 5.5).
- **nwell.2a/nwell.8 and hvi.5 errors:** narrow pfets' n-wells left gaps.
  Fix: one n-well over the pfet row.
- **Devices moved after rerunning the script:** `load CELL` read the last
  run's .mag back and gencell kept existing instances. Fix: each script
  deletes its own .mag first.
- **A kit file under /opt was rewritten** by `writeall force` in the first
  rdrive script (which placed the kit's vpp cell, a cell read from the kit's
  library) and an `extract all` left an .ext file beside it; both were put
  back by hand, with no pristine copy to compare byte for byte; the project
  no longer places any kit cell, and the scripts save only their own cells.

### Sense drawn (`sense`)
- **The kit's helpers drew nothing** (the deep n-well, the substrate tie):
  with `units microns` they read the box as far too small. Fix: `units
  internal` around them.
- **LU.2 on ringless 1.8 V devices:** each subcell is checked alone. Fix:
  flattened into the top cell.
- **hvi.1 in KLayout:** the thick-oxide marker along the 5 V ring's top was
  0.54 um wide. Fix: that side's p+ diffusion widened.
- **signoff refused the extraction with expression-valued capacitors** (the
  well junctions added back). Fix: each written as its typical value times
  an expression multiplier, `m`, so ngspice still follows the corner.
- **SENSE heavier when drawn with the kit's ringed cascode:** 64.3 fF,
  det_ns 0.617 ns at ss_cold. Fix: a strip body tie shrank the p-well from
  46.0 to 30.4 um^2: 57.2 fF (Magic's 46.0 fF plus the estimates), 0.589 ns
  (schematic 0.469 ns; the cell's own budget 0.52 ns is missed, a stretch
  row). Magic already counts 3.65 fF of the p-well over the deep n-well
  (0.12 fF/um^2), which CPW counts again: about 6 % of SENSE, pessimistic.

### Latch drawn (`latch`)
- **Set path 0.297 ns at tt extracted (schematic 0.182 ns) in the first
  floorplan:** QIN's track ran ~34 um to the output edge, QB's 22 um. Fix:
  Q, QB, QINB and QIN side by side beside the output edge: 0.267 ns tt,
  0.406 ns ss_cold, still over the architecture's 0.25 / 0.4 ns (stretch
  rows): 12.5 fF of wire on QB, 9.6 on Q, 9.4 on QIN.
- **114 metal-2 spacing errors at the strip vias:** a 0.26 um jog bar left a
  0.03 um notch beside the 0.32 um via pad. Fix: the bar as tall as the pad.

### Level shifter drawn (`lshift`)
- **met1.2, MV diffusion to p-tap and to MV tap spacing** in the first cut.
  Fixes: crossing bars 0.45 um off the gate straps, a 1.1 um channel, rings
  0.6 um apart.
- **Quench edge 0.472 ns at tt extracted, against the 0.45 ns budget**
  (schematic 0.407 ns; stretch row): 0.060 ns of it on XA/XB's 5.2 fF of
  wire. Shorter spines and straps gained 3 ps. Open.

### Top drawn (`quench_fe`)
- **VDD shorted to VSUB:** a via stack for the shifters' VDD landed on
  lshift's metal-2 VSUB stub (its VDD label sits on metal 1 right under it);
  LVS caught it. Fix: the stack on the cascode gate strap, 0.8 um aside.
- **`port make` failed:** a helper proc named `port` hid Magic's command.
  Fix: renamed.
- **Via-3 pads too close on the latch's 0.68 um track pitch, notched
  corners, an off-grid via2 (0.275 um):** fixed with elongated pads, squared
  wire ends, centres on the 5 nm grid.
- **Magic's DRC count of the top included 43 errors inside the latch's
  ringless device cells** that the latch's taps resolve in context. Fix: the
  script counts the top's own `drc listall why` boxes; signoff's DRC of the
  flattened top (KLayout and Magic) is the check.
- **No guard ring between the 5 V and 1.8 V areas at the top (review H4):**
  the top relied on each leaf's own rings; the latch had tap strips top and
  bottom only and stood 3 um from xlsq's n-well on VQ. Fix: a continuous
  n-well ring (VDD) inside a p+ ring (VSS) round sense's 1.8 V part and the
  latch; sense leaves a lane for their left sides (its 1.8 V part 2.8 um
  further right: 509 -> 551 um^2), the latch stands 4.6 um from xlsq (2 um
  of it nwell.8's HV-to-LV n-well spacing), and the top reads the latch's
  size from its cell. Extracted top, event: loop delay 1.704 -> 1.708 ns at
  tt, 1.386 -> 1.389 ns at ff_cold (the longer wires to the shifters);
  stress, sense peak and VDD ring within 4 mV.

### The specification's rows on the extracted top (`signoff/quench.toml`)
- **Magic's extraction of the top simulated twenty times slower than the
  schematic** (event at tt: 6 min 53 s against about 18 s): the decap's 13
  MOS capacitors came out as 1300 fingers, each a BSIM4 instance. Fix:
  `layout/top_netlist.py` merges parallel fingers (same model, gate, bulk,
  W, L and drain/source pair) into one instance with m = mult = N, each net
  keeping its junction sums: 1490 devices -> 144, about 50 s a run.
- **The switches' drain currents had no name to probe:** Magic numbers
  devices by their place, and the benches saved
  `@m.xdut.xqd.xmqsw...[id]`, a schematic name. Fix: the same script names
  QSW's and RSW's merged fingers XQSW and XRSW, found by their connections
  (gate, drain and source nets), and the benches probe those names.
- **5 V stress 5.527 V at ff_hot and 5.517 V at ff_cold on the extracted
  top** (limit 5.5; schematic 5.37 V): the shifter outputs QHB and RH ran
  62 um side by side 0.4 um apart on metal 4 (6.0 fF), and QHB's fall at
  photon 2's quench pulled RH 0.28 V below ground, across rdrive's input
  pfet. Fix: the two wires moved to the channel's edges, 1.8 um apart
  (2.5 fF): 5.388 V at ff_hot, the worst now rdrive's OSOK node (the
  coupling of its IN lane recorded above).
- **Photon 2 missed its 1 ns at ss_hot as well on the extracted top**
  (DOUT 1.034 ns after GR; schematic 0.806 ns): the drawn wire on SENSE
  (14.8 fF, schematic estimate 2 fF), DETB (9.7 fF, estimate 4), the
  latch's Q (9.8 fF) and QB (13.1 fF) and DOUT (9.9 fF, none estimated)
  slowed every stage from SENSE to DOUT (at ss_cold: anode 0.6 V to DETB
  +0.12 ns, DETB to Q +0.06, Q to QB +0.05, QB to DOUT +0.06). Fix: the
  DOUT inverter doubled (W 2 / 4) and DOUT's track moved away from QB's
  (anti-phase; 2.18 -> 0.89 fF): 0.984 ns at ss_hot, met with 16 ps to
  spare. At ss_cold it is 1.40 ns (schematic 1.10): still open.
- **On-chip VDD rings about twice as much at a photon on the extracted top**
  (43 mV at ff_cold against 22 mV on the schematic; budget 50 mV): the
  decap's MIM plates lie over the VQ MOS capacitors, and Magic finds their
  VSS bottom plates coupled 4.0 pF to the VQ decap's node and 0.7 pF to
  VSSQ, so each quench's VQ and VSSQ bounce reaches VSS. Not mended: within
  budget; side by side, the two arrays would double the decap's area.
- **The holdoff bench lost the solver's time step at ss_cold** (at 959.7 ns,
  timestep 2.5e-23 s) on the extracted top before the latch change above;
  after it the same corner ran. Not mended: the cause was not found; the
  bench keeps gear integration and the timer's 100 ps output delay (now
  the routed timer's own, 0.4-1.2 ns: below).
- **DOUT rose to 0.20 V during power-up at the crossings** (latch_tb's
  2 ns VDD ramp, the drawn latch; row 0.1 V; 0.098 V on its schematic):
  Q and QB stay near VDD/2 until REL resets the latch at about 0.8 V of
  VDD, and the doubled DOUT inverter passes more of that. A wider QB
  pull-up (MP4 W 1.68 -> 3) gave 0.189 V; an nfet wider than 2 um does not
  fit the latch's row. Open (signoff/pending: crossing_power_up_silent); no
  count at any corner in event or the modes benches.

### The timer's gate-level run (issue "The model, the rest of the logic and the datasheet")
- **The SDF carried zero reset-to-output delays:** OpenSTA leaves the flops'
  asynchronous set/reset arcs out of timing by default. Fix:
  `sta_preset_clear_arcs_enabled` on for the SDF only (0.48-0.82 ns at ss).
- **The kit's whole cell library does not elaborate in Icarus** (one cell's
  timing view names a pin it does not have). Fix: the bench elaborated from
  its top (`-s quench_timer_tb`).
- **The gate-level bench's first reset window (2.4 ns) was too tight**
  (2.235 ns measured, 2.326 ns on another placement). Fix: the constraint's
  3.9 ns valid time, the clock started one period later.
- **A false glitch at one seed:** rst_n fell 0.89 ns after an edge whose
  output changes were still on their way. Fix: one change per cause.
- **The hold-off rows held only with an ideal timer.** The benches ran the
  timer's RTL through d_cosim with a 100 ps output delay; the gate-level
  run showed the routed timer later from DOUT to REL. With 2.2 ns added the
  holdoff bench gave 10.43, 45.44, 80.44 ns at ss_cold (limits 10, 45, 80).
  Cause: the flow's port buffering put the delay cell
  sky130_fd_sc_hd__clkdlybuf4s15 on det and on every output (about 0.5 ns
  each at ss), and REL came from a set-type flop (sky130_fd_sc_hd__dfstp_1,
  1.36 ns clock-to-output at ss -40 C 1.60 V). Fix, in three parts:
  (1) the benches now take the routed timer's own delay at the corner's
  supply as d_cosim's output delay: `tb/timer_delay_tb.sv` sweeps det over
  1000 phases of the sampling edge on the RTL and on the routed netlist
  with each library's SDF, and `flow/timer_delays.py` (tested) takes the
  latest DOUT-to-REL over the RTL's plus the sampling flop's setup time;
  (2) input ports buffered by a plain sky130_fd_sc_hd__buf_2, outputs not
  at all (with no input buffers Icarus could not annotate the wires from
  the holdoff bus to several cells); (3) REL held inverted in a reset-type
  flop, out through one inverter. The delay at ss -40 C 1.60 V went 2.2 ->
  1.73 ns with (2) alone -> 1.23 ns with (3); asking the outputs to be
  valid 1.6 ns after the clock (an output delay of 3.3 ns) gave 1.14 ns but
  a negative slow slack (-0.26 ns, FORCE's set-type flop), and was not kept.
  The holdoff bench at ss_cold with the routed delay: 9.46, 44.47, 79.47 ns.

### Excess-bias sweep (`make vex`)
- **No swept V_EX passes at every corner:** photon 2's DOUT comes more than
  1 ns after GR falls at ss_cold at every V_EX, and at tt and ss_hot at 2
  and 3 V (a lower V_EX recharges the anode more slowly, so detection is
  later); at 1 V photons 1 and 3 are not quenched within 4 ns at tt and
  ss_hot. The cause is the open ss_cold miss's; nothing was changed.
- **The vex table's module shadowed the crossings' table** (both named
  `table`) when pytest ran the whole suite. Fix: loaded by path.

### Slow VQ edge (bench `modes_vq_slow`, run V1)
Run V1: `signoff sim signoff/quench.toml modes_vq_slow --samples 0 -j 2` at
commit cc300a2, five corners, extracted top: VQ over 1 us with VDD down,
then VDD, rst_n, gate and three armed photons. case0_ok = 1 at every
corner; stress over the run 5.39 V (ff_cold, RSW at the photons, as in
event). Looks outside sign-off (copies of V1's decks run with ngspice, not
committed): VDD first with the 1 us edge at tt, ss_cold, ff_cold; the
datasheet's order with 15 ns and 5 us edges at tt; a DC sweep of VQ.
- **While VQ stands alone the 5 V side is undriven** (found, no row
  fails): with VDD = 0 the shifters' inputs and cascode gates are at 0 V;
  near VQ = 1.4 V each shifter half-latches (XA at VQ, XB left at 0.36 VQ
  by its capacitances), XB's buffer has both devices on and draws about
  0.3 mA from VQ for as long as VQ is alone (316 uA at tt), and QSW stays
  off up to VQ = 2.75 V (ff_hot) to 3.58 V (ss_cold), then takes the anode
  to VQ with a 3.5-5.5 mA peak. Cause: nothing defines the shifters' state
  without VDD. Not mended (a pull-down on each shifter's XB while VDD is
  absent would define it); open in signoff/pending: vq_alone_current.
- **What holds during the edge:** with VDD up and the timer in OFF
  (FORCE, REL high) every node is tied to VQ or ground by a conducting
  device, so the state is a function of VQ alone and a slower edge passes
  through the same states (below VQ of about 1.2 V the keeper holds the
  anode at 0.03-0.18 V, above it QSW holds it at VQ; GR stays below
  0.29 V). With VDD down the states are set by capacitance ratios: the
  1 us and 5 us edges pass through the same ones at tt (QSW on at 3.21 and
  3.18 V); edges of about 100 us and slower, where leakage takes over,
  were not simulated. In every case RSW stays off, DOUT cannot rise, and
  VDD's 7 ns ramp with rst_n low puts both shifters into OFF.
- **The datasheet's generator read the VQ ramp as a literal** `{t_vq+15n}`
  and could not read it once the ramp became a parameter. Fix: it reads
  the parameter's default, and states the slow edge from the row
  modes_power_up_vq_slow.

### Records from a clean clone (make linearity, make jitter, make vex at b0ce3e0)
- **The transistor points of make linearity fell below the model's rule
  once the benches took the routed timer's delay** (docs/linearity.md, at
  code 1 on the same seeded arrivals: 10 against 11 at 30 Mcps, 17 against
  20 at 100 Mcps, 27 against 36 at 300 Mcps; with the timer's former 100 ps
  output delay, commit 1384a7e: 11/11, 20/20, 35/36). The model's hold-off
  is 5h ns, the clock phase taken at its mean, with no timer delay. Cause
  not established: the waveforms of these runs were not read. A likely one:
  at high rates most counts come from arrivals in RESET, whose DOUT comes
  at a fixed phase after REL falls (a rising edge plus the timer's delay,
  0.63 ns at tt, plus release and detection), not at a random one; if that
  phase lands just past the synchroniser's falling edge, each such count
  waits one more cycle. Open (signoff/pending: linearity_high_rate).
- make jitter: 0.289 ps rms (an estimate), as before. make vex: as before
  (no V_EX passes at every corner; ss_cold misses photon 2 at every V_EX;
  at 1 V ss_cold's first run lost a photon and printed no charge or loop
  figure).

### Photon 2 at ss_cold: where the time goes, and the sense's levers (analysis)
Branch h-sense, commit cac8475: not merged. Its variant V1 (MN2 low-Vt,
W 2 -> 3) gives 1.327 ns at ss_cold and 0.970 ns at ss_hot, but it has not
been through a whole CI run. The main line keeps 1.34 ns (run R10).

All figures are from the **extracted top** (`make extracted`, then
`signoff sim signoff/quench.toml event --corner C --samples 0`) unless marked
**scratch**. Base: commit 0a1132a. Date: 2026-12-23. Photon 2 is timed from GR
falling through 1.0 V.

#### Where the 1.34 ns goes (ss_cold, base)

| stage | ss_cold | ss_hot | tt |
|---|---|---|---|
| GR 1.0 V -> anode starts rising (20 mV above its held 0.135 V) | -0.01 | -0.02 | - |
| anode start -> anode at the trip (0.603 V ss_cold, 0.5 V ss_hot) | 0.36 | 0.25 | - |
| trip -> X at VDD/2 (threshold inverter) | 0.39 | 0.28 | - |
| X -> Y (first buffer) | 0.17 | 0.08 | - |
| Y -> DETB at VDD/2 | 0.06 | 0.05 | - |
| DETB -> Q (latch) | 0.14 | 0.12 | - |
| Q -> QB (latch) | 0.11 | 0.11 | - |
| QB -> DOUT at VDD/2 (latch) | 0.12 | 0.11 | - |
| GR -> DOUT | **1.340** | 0.984 | 0.79 |

- The floor of the anode's climb is the avalanche current,
  (V_EX - V_anode) / 2 kOhm = 1.93 mA at the held 0.135 V, into the anode's
  capacitance. That capacitance is 1.38 pF, taken from photon 1's passive rise
  (1.30 V/ns at 1.83 mA). Its time constant is 2 kOhm x 1.38 pF = 2.76 ns, so
  the climb from 0.135 V to 0.603 V takes 2.76 ns x ln(3.865 / 3.397) = 0.356 ns.
  That is the 0.35-0.36 ns measured: the anode is already at its floor.
- SENSE falls behind the anode above about 0.5 V. When the anode passes the trip,
  SENSE is at 0.53 V; it is 0.69 V at 0.70 ns and 0.73 V at 1.0 ns, while the
  anode is then at 1.0 V and 1.3 V. At 1.62 V and -20 C the cascode's Vth is
  0.95 V (ngspice `show`, SENSE 0.65 V), so SENSE stops near
  1.62 - 0.95 = 0.67 V. The threshold nfet MN (low-Vt, W 6.7, L 0.15) has a Vth
  of 0.67 V there as well. It sinks 13 uA at 0.65 V, 41 uA at 0.70 V and
  100 uA at 0.75 V (DC). X needs about 50-100 uA to fall within 0.1-0.2 ns, and
  the cascode delivers 4 uA at SENSE = 0.75 V. The two thresholds add up to the
  supply (0.95 + 0.67 = 1.62 V). This is the starvation.
- **Scratch bound:** a copy of the extracted top with SENSE made an ideal
  follower of the anode (SENSE = min(V(ANODE), 1.0 V)). Everything else is as
  extracted. This gives GR -> DOUT = **0.955 ns** at ss_cold: trip -> DETB
  0.25 ns, plus the latch's 0.374 ns. So even a perfect cascode leaves only
  45 ps of margin. A real cascode has to give back 0.34 of its 0.38 ns lag, and
  that cannot be done with Vth(cascode) + Vth(MN) equal to VDD.

#### Levers studied on a scratch copy of the extracted top (photon 2 alone)

The scratch bench is a 13 ns deck. It uses the extracted top's netlist, the
SPAD and the bond wires, with RESET forced and REL/RCH released at 9 ns. It is
not committed. It reproduces 1.336 ns (event: 1.340) at ss_cold and 0.982 ns
(0.984) at ss_hot. Devices were edited in the netlist; the parasitics were not
redrawn. All times are GR -> DOUT at ss_cold.

- **Lower threshold (ML weaker):** ML at L 0.5 -> 1 -> 2 moves the DC anode
  threshold only from 0.603 to 0.595 to 0.583 V. ML at W 0.42 and L 2 moves it
  to 0.561 V. Photon 2 stays at 1.336-1.338 ns: X's fall is limited by MN's
  current, not by the pull-up it fights. The DC threshold and the dynamic
  detection point are separate. A lower dynamic point needs a stronger MN at the
  same SENSE, and MN is already at the kit's best current per gate capacitance
  at 0.68 V (low-Vt, L 0.15, W >= 6.7; a swept W and L table).
- **MN:** W 10: 1.330 ns. W 4: 1.405 ns. L 0.25: 1.362 ns.
- **SENSE capacitance:** without CPW: 1.277 ns. Without SENSE's wire to VDD,
  VQ and VSS: 1.289 ns. MB at L 2: 1.332 ns.
- **Cascode wider:** W 30: 1.242 ns. W 40 with CPW scaled to the well: 1.245 ns.
  W 60 with CPW scaled: 1.231 ns. Narrow 0.42 um fingers (1.8x the current per
  um at ss_cold from the narrow-width Vth): 1.21-1.25 ns. But W 32 takes the
  sense peak at ff_hot from 1.66 to 1.87 V, because the ANODE-to-SENSE junction
  grows with W. That breaks the cell's own row (1.75 V) long before 1.0 ns.
- **Buffers:** MP1 W 3: 1.327 ns. MN2 low-Vt: 1.325 ns. MP1 as a low-Vt pfet
  (L 0.35): 1.298 ns at ss_cold but 0.995 ns at ss_hot (worse, too close to the
  1 ns limit there). One stage instead of three (MN driving DETB): trip -> DETB
  0.47 ns, but DETB -> Q 0.29 ns, 1.346 ns in all.
- **MN's body forward-biased** (an ideal source, which would need an isolated
  p-well and a bias): 0.3 V: 1.192 ns. 0.6 V: 1.052 ns.
- **Best combination:** cascode W 60, MN W 10, MP1 W 3, MN2 low-Vt:
  1.154 ns without the well's growth, with the sense peak broken.

No change within the sense cell reaches 1.0 ns at ss_cold.

#### Variant kept

**V1: MN2 nfet_01v8 W 2 -> nfet_01v8_lvt W 3** (xschem/sense.sch,
layout/sense.tcl; the outline and pins are unchanged).
- Event, photon 2 GR -> DOUT: ss_cold 1.340 -> **1.327 ns** (still missed),
  ss_hot 0.984 -> **0.970 ns** (margin 16 -> 30 ps), tt 0.784 ns, ff_cold
  0.649 ns, ff_hot 0.597 ns.
- Whole event bench at five corners (`--out build/h`): ok = 1 at every corner
  except ss_cold.
  - Quench: 2.165 ns tt; 2.798 ns worst (ss_cold).
  - Reset: 2.888 ns worst (ss_hot).
  - Sense peak: 1.659 V worst (ff_hot).
  - Stress: 5.391 V worst (ff_cold).
  - Loop: 2.391 ns at ss_cold (was 2.404).
  - vdd_peak: 2.0396 V at ff_cold, the open G5 item, unchanged.
- Thresh at five corners.
  - vth_anode_v: tt 0.573 V, ss_cold 0.602 V, ss_hot 0.565 V, ff_cold 0.541 V,
    ff_hot 0.491 V. Every corner is above 0.25 V and above the held anode
    (0.135 V at ss_cold, 0.186 V at ss_hot, 0.161 V at ff_hot).
  - trip_margin_v: 0.400 V at ss_cold.
  - rearm_ns at ss_cold: 0.889 -> 0.920 ns (scratch: the same extraction with
    MN2 put back). Y's fall now drives a wider gate.
- Threshold spread: thresh at tt with 40 samples: sigma 3.6 mV (at most 25).
- `signoff run signoff/sense.toml`: SIGNOFF PASS. DRC and LVS clean. Sense
  peak 1.618 V at ff_hot (at most 1.75). detect_delay 0.582 ns at ss_cold
  (stretch, 0.52; was 0.589).
- modes_spad (the G2 case: a 2 pF SPAD at reset code 0) at ss_cold and ss_hot:
  case0_ok = 1 at both. rearm_lead_ns is 1.111 ns at ss_cold and 0.815 ns at
  ss_hot. This figure is printed only; no row gates it.

#### Not run

- holdoff and the other modes benches were not run on V1.
- Neither were model, jitter, the crossings, or the 40 samples at ff_cold.

### Quench driver on the shifter's fast edge (H3; `qdrive`, event on the extracted top)
Runs in the worktree's build/runs: `before_C` at f365af2 and `after_C` with
this change, `signoff sim signoff/quench.toml event --corner C --samples 0`,
C = tt, ss_cold, ss_hot, ff_cold, ff_hot; candidates compared on copies of
`drivers_tb` (schematic, 15 fF on the shifter output that drives qdrive).
- **Two candidates, QIN -> GQ on drivers_tb:** (a) a 5 V inverter on QH
  in front of the NOR: 0.615 ns tt, 0.787 ns ss_cold (QHB as today: 0.741,
  0.897); (b) NAND(QH, NOT GR) -> inverter -> GQ inverter: 0.540 ns tt,
  0.720 ns ss_cold, the release 0.03-0.04 ns faster than (a). Kept: (b),
  the NAND's nfets in series on the quench edge instead of the NOR's pfets.
- **The interlock with GR's inverter at W = 1/1 let QSW on at GR = 2.0 V**
  (DC, IN high, tt; the NOR: 2.29 V). Fix: MNG W = 2, GRB rises only below
  GR = 1.66 V (tt; 1.71 V ff_cold, 1.85 V fs_cold).
- **Seven pfets' and nfets' rings did not fit the cell's old width**, and
  the top reads GR, GQ and the rails at fixed points of qdrive's frame. Fix:
  the NAND's two columns left of x = 0 (the top places the cell by its right
  edge, so it grows away from ANODE, 6.6 um, short of RH's riser).
- **The small pfets' wells (nf = 1) stood 0.13-0.53 um apart** (Magic
  DRC: nwell.2a, nwell.8, hvi.5). Fix: one n-well under them.
- **Power-up, VDD after VQ (event, ff_cold): stress_v 5.390 -> 5.405 V**
  (limit 5.5, met; the 5.4 V budget missed by 5 mV). With VDD absent QH is
  low (XA at VQ), so QSW now stays off while VQ stands alone (before: QHB
  near 0.4 V held QSW on from VQ of about 3 V); when VDD comes and OFF sets
  QIN, QSW takes the anode from 0.41 V to VQ at full VQ: VQ - VSS rings to
  5.404 V at 20.5 ns (rdrive's MNDIS |Vgb|, INBO at VQ). Over the photons
  the worst is 5.392 V (before 5.388 V). Not mended.
- **drivers_tb's anode_rise no longer measures** (its trigger, 10 % of VQ
  rising after 15 ns, is never crossed): the bench ramps VQ in 10 ns with
  VDD up, the NAND's output (pulled up by MPA, W = 2) lags the ramp, MPX
  conducts, GQ trails VQ (0.71 V at VQ = 2.0 V, tt; before 1.22 V) and QSW
  leaves the bench's floating anode at 0.60 V (before 0.09 V). MPA W = 4
  gives 0.36 V (quench +26 ps, release -47 ps), W = 6 0.26 V; a wider MNX
  does not help. Not mended.
- **Reset time grew 0.26-0.35 ns** (2.09 -> 2.36 ns tt, 3.02 -> 3.27 ns
  ss_hot; limit 5.0): QH falls only once XA is pulled up through the
  shifter's cross-coupled pfet, the slow edge now sits in the release.

### VQ's current while VQ stands alone (lshift's power-up pull-down; part 5 of "The review's circuit and layout repairs")
Runs, all on the extracted top, `signoff sim signoff/quench.toml BENCH
--corner C --samples 0`, 2026-12-23: **before** on a copy of main at
920e6b3 (qdrive on QH merged) with this branch's modes_vq_slow deck and
post script; **after** on this branch. The cell alone on a scratch deck
(schematic, VQ 0 -> corner over 1 us or 15 ns, VDD = IN = INB = 0, outputs
20 fF) for the first cut and the race.
- **The shifters drew 236-423 uA from VQ while VQ stood alone** (main at
  920e6b3, window 1050-1100 ns of modes_vq_slow, five corners, 423 uA at
  ff_cold; the anode at 0.18-0.45 V, QSW off). Cause: with VDD = 0 nothing pulls XA or XB down;
  each latch half-latched, a latch node left between the rails with both
  devices of its buffer on. Fix: MX (nfet_g5v0d10v5 W = 0.42, L = 0.5,
  drain XB, gate XA, source VSS): the latch comes up XA high, XB low, no
  static current once switched. The cell then comes up OUT low, OUTB high,
  which is RSW off for xlsr and, with xlsq connected swapped (IN = QINB,
  INB = QIN, OUTB = QH), QSW on. After: 0.013-0.023 uA, the anode at VQ
  (row modes_vq_alone_current, at most 10 uA).
- **First drawing: the latch still came up the wrong way on the extracted
  top** (0.34 mA at tt, XA at 1.74 V, XB at 4.73 V, MX half on against
  MP2). Cause: while VQ rises alone both pfets charge XA and XB together
  and the lighter node wins; MX's gate was reached by a 28 um metal2 wire
  on XA (XA 3.9 fF more to ground than XB). On the cell alone 2 fF more on
  XA already flipped it; with 4 fF more on XB it held up to 3-4 fF more on
  XA (tt, ss_cold, ff_hot). Fix: MX moved under MNB1 (XA's column), so the
  long wire is on XB's drain side (extracted: XB 11.1 fF of wire and
  coupling, XA 6.3 fF). Cost: the loop 0.04 ns slower (event loop_ns
  1.507 -> 1.550 ns tt, 1.209 -> 1.236 ns ff_cold; quench 1.950 -> 1.991 ns
  tt). The margin is a capacitance ratio: mismatch samples and edges
  slower than 1 us (where leakage decides; MX's own leakage pulls XB down)
  were not simulated.
- **One cell, two uses:** the buffers were skewed for QHB's fall and RH's
  rise (MPB1/MNB1 2/1, MPB2/MNB2 1/2); with QH from OUTB both are now 2/1.
  lshift_tb (extracted cell) times the quench edge as INB -> OUTB rising:
  0.338 ns tt, 0.560 ns ss_cold, 0.236 ns ff_cold (the old IN -> OUTB fall:
  0.472, 0.620, 0.394 ns); RH's rise 0.358, 0.555, 0.263 ns (0.353, 0.539,
  0.260 before).
- **xlsq mirrored would cross its input tracks** once swapped (QINB, the
  lowest metal-3 track, must drop to the left input). Fix: xlsq placed
  unmirrored like xlsr; QH (OUTB) then sits where the mirrored cell's OUT
  was, so its metal-4 wire is unchanged.
- **modes_vq_slow had no stretch with VQ settled and VDD down** (VDD's ramp
  started as VQ's ended, at 1000 ns), and on main its stress figure could
  not be made: the qdrive merge left its nets GRB and N1 out of the deck's
  saves. Fix: VDD from 1100 ns, the window 1050-1100 ns read from the
  deck's t_vq, vq_ramp and t_vdd (benches/measure/deck.py now reads SPICE
  suffixes), both nets saved.
- Also: event stress at ff_cold 5.404 -> 5.393 V (main -> after): VQ's
  alone state now holds QSW on, so VDD's arrival no longer swings the anode
  from 0.4 V to VQ at full VQ.

### Hold-off margin after the repairs (holdoff at ss_hot, extracted top)
- **Code 1 held 9.879 ns at ss_hot against 10 ns** (codes 8 and 15: 44.882
  and 79.883 ns against 45 and 80; run `signoff sim signoff/quench.toml
  holdoff event --corner ss_hot,ss_cold` on main after the shifter's
  power-up pull-down; 9.46 ns worst, at ss_cold, in run R10). Met, with
  0.12 ns left. Cause: the release now waits for the shifter's slow edge
  (QH falls only once XB is pulled up through the cross-coupled pfet, H3's
  price, reset time 3.02 -> 3.42 ns at ss_hot), and the held time counts
  the anode until RSW pulls it off VQ. Not mended; a release that takes the
  shifter's fast complementary edge would need qdrive to take both QH and
  QHB as a set-reset pair, not tried.

### Lock-up sweep (make lockup): one point judged as a count lost
- **tt, SPAD 1 pF with no board (500 Ohm, V_EX 4 V): code0_ok = code3_ok
  = 0, "avalanche at 107.67 ns: 0 DOUT rises".** The photon 1.46 ns after
  REL's rise meets the anode on its way down from VQ: the diode crosses
  breakdown in the pulse's last tens of picoseconds, the branch current
  passes I_latch (100 uA) for 22 ps, peaks at 124 uA and dies; the anode
  sits at 0 V, nothing to count, and the pixel counts the next photons.
  Cause: the bench's measurement called any rise of the branch current
  through I_latch an avalanche. Fix (benches/measure/lockup.py,
  held_onsets, tested): an avalanche holds its current above I_latch for
  0.2 ns; one that falls back sooner is a note. The same post script on
  the lockup runs at the five corners gives the same figures; the sweep's
  post logs were made again from their raw files with it.

### The specified threshold nfet (H1; make deviation at 036268f, docs/deviation.md)
- **With MN as the specification's nfet_01v8 the front end misses the
  function row at ss_cold and ss_hot** (a copy of the tree, never the
  product; event and thresh at five corners on the extracted top): photon
  2's DOUT 1.689 ns after GR's fall at ss_cold and 1.078 ns at ss_hot
  against event.ok's 1 ns (the product: 1.314 and 0.954 ns); loop delay
  2.711 ns at ss_cold (2.341), quench 3.071 ns (2.716), charge 3.57 pC
  (3.30); tt, ff_cold and ff_hot still pass. Cause: the standard device's
  higher threshold raises the DC detection threshold by 0.044-0.112 V and
  leaves MN little overdrive while SENSE rises behind the cascode: every
  corner is 0.10-0.37 ns slower from onset to QSW. Fix: none in the
  product; the low-Vt device is kept as a stated deviation, with these
  figures beside it.

### Excess-bias table and the datasheet's generator (issue "The model's count rate, the stated deviation, the excess-bias table and the release", parts 4 and 5)
- **The generator stopped on the last CI run's table** ("table.md:43: 10
  columns, not 8"). Cause: the row modes_vq_alone_current's text holds
  |current|, which signoff writes as `\|current\|`, and the generator split
  the line at every pipe. Fix: cells split at unescaped pipes (tested).
- **The sweep's plot drew figures of runs that lost a photon** (make vex on
  a clean clone at 883139b): at V_EX = 1 V, ss_cold (two avalanche onsets)
  printed photon 2's DOUT 25.2 ns before GR's fall, the second onset being
  photon 3's, and ss_hot (six onsets) a charge of 5.22 pC; both were drawn
  beside counted runs. Cause: the plot took every printed figure. Fix: it
  draws only runs in which every photon was counted once; the table keeps
  the others, marked "counted once: no" (tested). make vex again on a clean
  clone at 9b53f38.
- **The former usable range stated none** (docs/vex.md at b0ce3e0): it
  asked event.ok and every locked row at every corner, and ss_cold misses
  photon 2's 1 ns at every V_EX (the function row's miss), so the range
  said nothing a user could choose a SPAD by. Fix: each corner's range by
  what the user needs (every photon counted once, quenched within 4.0 ns,
  reset within 5.0 ns), with event.ok and the locked rows' misses beside it,
  unchanged.

- **The datasheet's sequence table still had REL and RCH fall together**
  (the datasheet made from run R12): the table is the generator's own text
  and was written before RESET's tail (H6). Fix: a column for RCH and a row
  for RESET's tail (RCH one cycle after REL; no DOUT while RCH is high).
- **The model bench printed the old rule's dead times and a 91.9 Mcps
  ceiling** beside the rule on the clock's edges (50 Mcps at tt): nothing
  read them, and a reader of the log would take the wrong one. Fix: the old
  figures are no longer printed; the datasheet's count-rate table reads the
  new ones at every corner.

### The model's count rate on the clock's edges (H2; make linearity)
- **The transistor points' cause, established** (the entry "Records from a
  clean clone" above): an arrival while the reset switch holds the anode
  gives DOUT a fixed delay after RCH's clock edge (0.689 ns to the request,
  1.361 ns to GR's fall, 0.771 ns to DOUT at tt: 2.821 ns), 0.32 ns past the
  falling sampling edge, so its capture waits a whole cycle; with RESET's
  tail a reset count's dead time is 20 ns at hold-off code 1 against the
  old rule's 10.9 ns. Fix: the model's rule and formula on the clock's
  edges with two kinds of count (model/equations.py, model/montecarlo.py),
  the delays fitted at every corner by the model bench.
- **The 300 Mcps transistor point lost its time step** ("Timestep too
  small", 2.5e-23 s, at 279.49 ns: the end of a photon pulse's rising edge
  while the reset switch held an avalanche) with the 20 ps largest step;
  gear with maxord = 2 stopped at the same point. Fix: a 10 ps largest
  step for every transistor point (model/decks/poisson.sp); the run ran
  through, 4.5 minutes for the three points at two ngspice.
- **The edge rule's first cut parted from the transistors by one count at
  300 Mcps** (a reset count on the transistors at 262.83 ns, an armed
  count by the rule at 265.94 ns). The arrival at 252.203 ns met the
  window's opening (252.704 ns) within its pulse, which the rule took as
  0.5 ns; the SPAD model sets while the pulse is above half, until 25 ps
  past 0.5 ns. Fix: the rule takes 0.525 ns (model/poisson.py, PULSE_SET);
  every count then matched at the three points.

## A photon that lands while the reset switch is on (issue "quenched 8.4-10.3 ns after its onset")
- **An avalanche that started in RESET or its tail was quenched 10.9-11.8
  ns after its onset** (the event bench with photon 2 fired the instant the
  SPAD is back above breakdown in photon 1's RESET and photon 4 in RESET's
  tail, on the extracted top of commit b6e0442: 11.1 ns tt, 11.8 ss_cold,
  11.5 ss_hot, 10.9 ff_cold, 11.0 ff_hot; the modes bench's reset-code-3
  photons 24.2 ns at tt; limit 4.0 ns). Cause: RSW stayed on for the rest
  of REL's (r + 1) cycles and RCH's tail, and the latch could not set while
  RCH was high, so the avalanche flowed through RSW and was detected only
  once GR fell. event.ok passed because it timed such a photon from GR's
  fall. Fix: RSW conducts only until the anode is reset, and an avalanche
  after that is quenched at once (below).
- **Releasing RSW from SENSE's return was too slow** (rejected from the
  extracted top's own edges, not simulated): DETB comes back 0.65 ns (tt)
  and 1.16 ns (ss_cold) after the anode passes 0.6 V, and RCH's fall takes
  1.34 / 1.57 ns to GR's fall through the latch, the shifter's slow edge
  and rdrive: with the quench after GR's fall (2.57 ns at ss_cold) about
  5.7 ns at ss_cold. The detector, skewed for a fast fall, is slow to show
  clear, and a photon held at 0.16 V by RSW never lets DETB rise at all.
  Fix: the decision in the 5 V domain: rdrive's anode detector (a 5 V
  inverter on ANODE, trip near 1 V) sets DONE, GR falls a few tenths of a ns
  later, and an anode that rises back past the detector after DONE (REAV)
  is an avalanche: it drives qdrive's first gate directly and, shifted down
  on VDD, sets the latch (DONELB lifts REL's clear, REAVLB pulls ENB low).
  First cut on a patched copy of the extracted top: 2.84 ns tt, 2.88 ns
  ss_cold from onset to quench.
- **The count of that avalanche came 3.0 ns after GR's fall at ss_cold**
  (after the quench, and captured a cycle late: held 17 ns). Cause: the
  down-shift's active edge was its thick pfet, whose gate drive at VDD =
  1.62 V is about 0.4 V over threshold. Fix: the active edge on the thick
  nfet (gate at VQ), then a 1.8 V inverter; REAVL pulls ENB low directly,
  not through the arm flag's minimum devices: 2.0 ns.
- **A pfet_g5v0d10v5 W = 4 nf = 2 (2 um fingers) stopped the run at tt**
  ("Pclm = -0.04 is not positive"): the kit's bin. Fix: nf = 1.
- **DOUT rose during the VDD ramp (a fifth DOUT).** The down-shifts' idle
  levels come from thick pfets on VDD, off below about 1 V, so REAVL and
  DONEL came up high and enabled the set term. Fix: FORCE (high in OFF and
  through power-up) masks both: the clear is REL AND (DONELB OR FORCE), the
  re-avalanche term REAVL AND FORCEB.
- **DONE came up set with VQ alone** (RH sits near VQ / 2 while VDD is
  absent, and the anode was low early in VQ's ramp), so REAV was high until
  VDD came; its fall kicked qdrive's NA to -0.16 V: 5.45 V on MPX at ff_hot.
  Fix: GR in DONE's set term (the anode fell below the trip *with RSW on*);
  GR is 0 V while VDD is absent, so DONE is held clear by a signal.
- **MD2's source floated between series devices**: 5.47 V gate to source
  at ff_cold. Fix: the stack reordered, AL's nfet at VSS.
- **The floating NAND4 stack in rdrive** (after DONE, MZD off and IN
  falling left N1 at -0.66 V: MNA's gate to source 5.66 V at tt in
  drivers_tb). Fix: MNZK holds N1 at VSS while DONE is set.
- **holdoff and lockup lost ngspice's time step** ("Timestep too small",
  2.5e-23 s, 20-30 ps after a timer output) with the new timer's 0.610 ns
  output delay, on the old extracted top and the new schematic alike, at the
  same instant. Cause: d_cosim truncates a step to a breakpoint when the
  co-simulator outputs in the past of the analog step; an input event
  exactly on Icarus's 10 ps tick (the 10 ps bridges from the clock's
  5 ns x k edges) gave an output time it could not place. Fix: the bridges
  into the timer at 13 ps (benches/frontend_env.sp): both ran through.
- **The lock-up scenario put its next armed photon into a RESET.** It
  waited for REL *high* after photon B's DOUT, which a DOUT counted in RESET
  already found; it then took the HOLD's low REL for the end of B's RESET.
  Fix: REL low then high (benches/stim/lockup_top.sv).
- **The modes rule "RSW on for the whole RESET" (R2) no longer described
  the circuit.** Fix: in each RESET RSW turns on within 3 ns of RCH and lets
  go only once the anode is below 0.25 V.
- **rdrive's release missed its own 0.8 ns budget on the drawn cell**
  (anode through 1.0 V to GR through 1.0 V: 0.855 ns tt, 1.084 ns ss_hot;
  schematic 0.640 / 0.809): the detector's weak pull-up charging AL took
  0.38 ns of it at tt, the wires on AL, DONEB and Z 0.21 ns. The first
  routing, under the rows over C1, put 17.5 fF on DONEB. Fix: below.
- **DONELB and REAVLB coupled 3.3 fF** in the top's first routing (both
  columns on metal 4, 1.4 um apart over 50 um). Fix: DONELB's column on
  metal 3, 3 um away: 0.49 fF.
- **The latch's first track plan put ENB beside DOUT**, which fall and rise
  together at a re-avalanche. Fix: ENB on another track.
- **The held time at hold-off code 1 reached 10.029 ns at ss_hot** (limit
  10; 45.03 and 80.03 ns at codes 8 and 15; CI run of commit f36b5a9,
  extracted top), 9.88 ns before this issue. Cause: REL to the anode
  leaving VQ took 2.81 ns at ss_hot, and 1.03 ns of it was QIN's fall
  through the latch's three W = 0.6 nfets: the shifter's QH (qdrive's input)
  falls only once QIN lets its XB rise, so that fall is on the release path
  (the schematic's note said it was not); qdrive's NA pull-up, now through
  MPR in series with MPA, added to the rest. Fix: MN5, MN6, MNQ at W = 1.2:
  QIN falls 0.51 ns after QINB, held time 9.898, 44.90, 79.90 ns at ss_hot.
  On a scratch copy of the extracted top, qdrive's MNX at W = 4 took
  another 0.08 ns off but added 0.02 ns to the quench loop; not kept.
- **Two checks broke on the renamed and new nets** (CI of commit f36b5a9):
  the planted fault qsw_tenth's patch no longer applied to qdrive's layout
  script (its context line had changed), and modes_vq_slow, which saves
  named nets only, lacked rdrive's new 5 V nets that its stress figure
  reads. Fix: the patch regenerated against the script; the deck saves
  NZ, AL, AH, DONE, DONEB, ND1-ND3, NR1, REAVB, NP, REAV, DONELB, REAVLB.
- **GR floated up while VQ ramped with VDD present** (extracted top, bench
  modes_order at ss_cold, the reverse supply order: VQ 0 -> 4.75 V over
  about 15 ns from 1000 ns with a photon pending, so GQ fell while VQ was
  near 1.7 V): GR reached 0.66 V while VQ was 1-1.9 V, and RSW (GR - VSSQ >
  0.5 V) and QSW (VQ - GQ > 0.6 V) counted on together for 0.3 ns
  (1005.6-1005.9 ns): "switches overlap", row modes_power_up_vdd_first
  missed (met before the last rdrive change). Cause: GR was held low only
  by MNG, whose gate Z (the NAND on VQ) was 0.5-0.8 V with every 5 V
  device near threshold. Fix: MNGK (nfet_g5v0d10v5 W 2 L 0.5) from GR to
  VSS, its gate on RHB (xlsr's OUTB, so far unloaded), which is high
  whenever no reset is asked and follows VQ: GR held by a signal. Largest
  GR while QSW is on, extracted: 0.315 V ss_cold, 0.009 V ss_hot, 0.217 V
  ff_cold, the row met at the three. The scratch copy with RHB joined
  without its wire gave 0.03 V at ss_cold (0.027 V here with the routed
  RHB's capacitance taken out): the drawn RHB (about 190 um, 15 fF, most
  of it to VSS) lags VQ by about 0.6 ns near VQ = 1.3 V, where xlsr's
  output pfet is just on, so GR comes down about 0.5 ns later, as QSW
  turns on. In a RESET RHB falls 0.09 ns after RH rises, before GR may
  rise (drivers_tb tt, schematic: IN -> GR 0.757 ns as before, GR's fall
  at RESET's end 0.31 -> 0.25 ns, overlap_v -0.49 -> -0.63 V).
- **holdoff lost ngspice's time step at ss_cold** ("Timestep too small"
  at 959.72 ns, after the latch change above): the photon scheduler's
  output leaves Icarus on a 10 ps tick and, with d_cosim's delay of 1.19 ns,
  landed on the analog solver's 20 ps steps from the last clock edge, a few
  1e-21 s from the photon's own breakpoint. Fix: the deck's d_cosim delay
  is the timer's plus 5 ps, off that grid (each held time 5 ps longer);
  code 1 / 8 / 15 at ss_cold on a copy of the run: 9.839, 44.84, 79.84 ns.
  A copy with a 19 ps largest step also ran through (9.856 ns).
- **The model's RTL rule test lost the timer in a clone under a folder
  with capitals** (`.ci/run` in a mktemp folder: "mismatched
  XSPICE/co-simulator output counts: 3/0", no REL at all). Cause: ngspice
  lowercases the d_cosim model line's sim_args, so an absolute vvp path
  with capitals names no file; the benches were immune, as signoff links
  the vvp into each run folder. Fix: the test and the model's Poisson deck
  link the vvp into their run folder and name it `./timer.vvp`.

## A photon that lands as RCH falls (issue "pushes QH 0.31 V below ground")
Bench `rch_fall` (`benches/rch_fall.sp`): the extracted top, hold-off code 1,
reset code 0, an armed photon and a second whose onset lands toff ns from
RCH's fall through VDD/2 at the end of the first's RESET tail; `signoff sim
signoff/quench.toml rch_fall --corner C --at vq=5.25 --at toff=...`,
2026-12-25. Scratch variants were run on copies of a run folder with the
extracted netlist edited by hand, the same deck and corner.
- **A photon landing as RCH falls took the stress to 5.533 V** (slow,
  1.62 V, VQ 5.25 V, -20 C; toff -0.35 ns; above 5.5 V from -0.55 to
  -0.15 ns, 5.47-5.48 V elsewhere in the sweep; the extracted top of commit
  b31b57a): xlsq's W = 1 output nfet, gate at VQ, drain QH at -0.275 V, and
  qdrive's MPA gate to bulk (5.52 V). Cause: the second avalanche restarts
  the anode after DONE, REAV rises and, through MNR, pulls NA down by 5 V;
  MPA (gate QH, on while QH is low) sat between NA and NP, so NP followed
  NA and MPA's channel and MNA's gate-drain overlap pushed QH below ground,
  just as the latch's set reached xlsq and its nfet let QH go. The event
  bench's photons in RESET never land at that instant, and no corner pairs
  slow transistors with VQ 5.25 V. Fix (the last item).
- **MPA and MPR swapped, MPR W = 6 kept: 5.515 V** (scratch, toff -0.4 ns).
  QH now dipped to -0.15 V only (NP stays at VQ through MPA), but as REAV
  rose MPR's channel charge lifted NP to 5.48 V against MPA (W = 2): MPA's
  gate to NP. Not taken.
- **MPR W = 3 in the old order: 5.535 V** (scratch): no help; the push
  comes through MPA's channel. Not taken.
- **Swapped, MPR W = 4, 3, 2 (nf = 2): 5.48, 5.449, 5.425 V** over the worst
  offsets (scratch), but the release then charges NP through MPA: held time
  at hold-off code 1 at ss_hot (holdoff bench, scratch) 9.943, 9.971 and
  10.03 ns against 9.901 ns before (limit 10).
- **REAV on a NAND of its own** (NA2 = NOT(REAV GRB), X = NOT(NA NA2),
  scratch): the release ran faster (9.791 ns), but X's rise through NA2
  while NA stood high lifted NA to 5.585 V through MNX's channel and MPX's
  overlap: 5.67 V on MPA. Not taken.
- **Kept: MPA at VQ's end of the pair (drain NP), MPR W = 3 nf = 2 at NA's
  end, MNX W = 4 nf = 2** (schematic, layout, extraction). Extracted:
  rch_fall at slow, 1.62 V, VQ 5.25 V, -20 C over toff -0.6 to 0.6 ns in
  0.05 ns steps 5.413-5.440 V (worst toff -0.2 ns, MPA's gate to NP), every
  photon counted once, photon 2 quenched 2.149-2.157 ns after its onset,
  each onset within 0.8 ps of its aim; holdoff at ss_hot 9.869, 44.87,
  79.88 ns; event at tt loop 1.626 ns (1.60 before), quench 2.08 ns, charge
  2.72 pC. The same bench (0.1 ns steps) at the other crossings: ff_cold
  5.436-5.457 V, ff_hot 5.436-5.470 V (rdrive's nfets on RH, gate to bulk,
  as RH rings past VQ: 5.455 and 5.470 V with the old qdrive, unchanged),
  ss_hot and tt at VQ 5.25 V 5.405-5.418 V, slow -20 C at VDD 1.98 V and
  VQ 5.25 V 5.412 V.
- **Every quench now pulled REAV below ground** (CI of commit d055290,
  event: 5.436 V at ff_hot and ff_cold on rdrive's REAV driver MR5/MR6,
  gate REAVB to drain REAV; 5.403 V in R16, the 5.4 V budget's pending
  row): with MPR at NA's end its channel, on while REAV is low, falls 5 V
  with NA and NP at each quench and pushed REAV to -0.14 V against MR6
  (W = 2). Fix: MR6 W = 3 (on a scratch copy W = 4 gave 5.420 V: REAV's
  faster fall then pushes NA below ground through MPR); extracted event
  5.408 V at ff_hot and ff_cold, rch_fall 5.421-5.437 V at its worst five
  onsets.
- **The bench's window stayed open at ff_cold** (four photons at toff
  -0.6 ns): it closed 10 ns after REL's fall, on the clock edge where
  photon 2's own REL rose, and the next RESETs each fired a photon. Fix:
  the window closes 7.5 ns after REL's fall, between clock edges.
