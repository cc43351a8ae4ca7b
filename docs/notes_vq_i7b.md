# Notes for docs/failures.md and the datasheet: the slowest VQ edge

Runs (all on the drawn top's extraction, `make extracted` at commit cc300a2):
- **V1**: `signoff sim signoff/quench.toml modes_vq_slow --samples 0 -j 2
  --out build/h` at commit cc300a2, 2026-12-23, five corners.
- **V1-looks**: copies of V1's run decks run with ngspice by hand (not
  sign-off, not committed): VDD first (VDD at 10 ns, VQ from 20 ns over
  1 us, rst_n at 1029 ns) at tt, ss_cold, ff_cold; the datasheet's order
  with a 15 ns and a 5 us VQ edge at tt; and a DC sweep of VQ 0-5.25 V at
  tt (an edge too slow for any capacitance to act), with VDD = 0 and the
  timer's outputs at 0 V, and with VDD up and REL = FORCE = VDD.

## The slow VQ edge (bench `modes_vq_slow`)
- **No failure at any corner (V1).** VQ over 1 us with VDD down, then VDD,
  rst_n, gate and three armed photons: case0_ok = 1 at all five corners;
  charge over the three photons 7.22 (ff_cold) to 10.11 pC (ss_cold); stress
  over the run 5.39 V (ff_cold, RSW at the photons, as in event); during
  the ramp itself no 5 V device sees more than VQ. Run time 52 s at tt.
- **Found, not a failing row: in the datasheet's order the 5 V side is
  undriven while VQ rises.** With VDD = 0 the shifters' inputs and cascode
  gates are at 0 V. Near VQ = 1.4 V each shifter half-latches: XA pulled to
  VQ by its pfet, XB left floating at 0.36 VQ by its capacitances. XB's
  buffer then has both devices on: about 0.3 mA flows from VQ for as long as
  VQ stands alone (316 uA at tt after the 15 ns edge, held for 1 us). QSW is
  off (GQ = VQ) up to VQ = 2.75 V (ff_hot) to 3.58 V (ss_cold). Then the
  buffer's output falls below the NOR's trip, QSW turns on, and the anode
  jumps from 0.1-0.4 V to VQ within a few ns, drawing a 3.5-5.5 mA peak
  from VQ. Cause: nothing defines the shifters' state without VDD. Fix: none
  here (circuits untouched). A pull-down on each shifter's XB while VDD is
  absent would define the state and stop the current.
- **The datasheet generator cannot read the ramp now.** docs/datasheet.py's
  `ramp()` reads the literal `{t_vq+15n}` from benches/frontend_env.sp. It
  now finds `{t_vq+vq_ramp}` and would print "vq_ramp (unparsed)". Fix (not
  made here, the file is not this part's): read the `.param vq_ramp`
  default, and state the slow edge from the row modes_power_up_vq_slow.

## For the datasheet: what holds the anode and the switches during a VQ edge
With VDD up and the timer in OFF (rst_n low: FORCE and REL high; the
reverse order, V1-looks at tt, ss_cold, ff_cold): the latch drives QIN high
and RIN low, so each shifter has one input nfet on, with its cascode gate on
VDD. Below VQ = 1.15-1.28 V no 5 V pfet can conduct. Both switches are then
off, and the keeper (gate on VDD) holds the anode at 0.03-0.18 V. Above
that the q shifter resolves as commanded, the qdrive's nfets pull GQ to
0 V, and QSW holds the anode on VQ (within about 10 mV). GR stays below 0.29 V,
so RSW is off. Each node is then tied to VQ or to ground by a conducting
device. The state is a function of VQ alone (quasi-static), so a slower
edge passes through the same states, and only the C dVQ/dt current falls
(about 0.4 mA at 5 V/us, nearly all the 73 pF decap, plus the keeper's
5 uA). The DC sweep, the slowest edge possible, shows the same sequence,
with QSW taking the anode from VQ = 0.6-0.9 V. The same rules judge it at
all three corners: case0_ok = 1, as modes_order found with its 15 ns edge.

In the datasheet's order (VDD = 0 during the edge), the states are set by
capacitance ratios, not by any input. At tt the 1 us and 5 us edges pass
through the same states: XB at 0.362 VQ, QSW on at VQ = 3.21 and 3.18 V.
The 15 ns edge passes through them too, with QSW on at 3.9 V, since the
edge outruns the gate chain. Once leakage matches C dVQ/dt this no longer
holds: about 10 fF nodes against pA-nA leakage, so edges of roughly 100 us
and slower, which were not simulated. In the DC limit both shifter nodes sit
at VQ - 0.33 V, no current flows, and QSW is on from VQ = 0.6 V. In every
case, RSW stays off (GR below 0.4 V at every corner), DOUT cannot rise, and
when VDD rises with rst_n low, FORCE and REL put both shifters into OFF
within VDD's 7 ns ramp. So the IP needs no slowest VQ edge in its order, if
VDD waits until VQ is up (and the SPAD bias waits for both). While QSW is
off during the edge the anode sits near 0 V, so the SPAD would be armed at
full excess bias, and nothing could detect a dark count.
