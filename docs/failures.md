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
