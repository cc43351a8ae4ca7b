# Review table

One line per finding of the design review of the architecture (F1-F8), per
case of the second review of the plan (R1-R5) and per finding of the review
of the first whole circuit (G1-G6): the test or run that covers it and its
latest result. "Run R" is the whole sign-off run R8 named in the README's
table of results: its figures are from the drawn top's
extraction (thresh's and jitter's from the drawn sense, latch and lshift);
a figure marked schematic is from run R5 (commit 64b7668).

## Design review (findings F1-F8)

| # | finding | test or run | latest result |
|---|---|---|---|
| F1 | latch locks the quench on at release (det = REL = 1) | own row `review_f1_reset_wins` (thresh.dout_relhi_v: DOUT with REL high and DETB low, every corner); `event` passes three releases | met at every corner, run R; event.ok = 1 at tt, ss_hot, ff_cold, ff_hot |
| F2 | photon during RESET not judged; stopped clock holds RSW | `event` photon 2 (DOUT within 1 ns of GR falling, quenched within 4 ns of it); RSW one-shot in `rdrive`, shown by `benches/blocks/drivers_tb.sp` (100 ns request ends after 57-65 ns; three RESETs 5 ns apart each get the full on-time); `modes` bench not built | photon 2 met at tt, ss_hot (0.98 ns) and ff; missed at ss_cold (DOUT 1.34 ns after GR falls, 1.10 ns on the schematic; signoff/pending); own rows modes_reset3_photons and modes_clock_stopped met at every corner, run R (RSW let go within 100 ns of a stopped clock; drawn rdrive's on-time 53-75 ns extracted) |
| F3 | OFF is neither silent nor safe | own rows `review_f3_force_silent`, `review_f3_force_quench` (thresh); `event` counts DOUT over power-up and the gate change (exactly three); both supply orders in `modes` (not built) | met, run R; both supply orders: own rows modes_power_up_vq_first and modes_power_up_vdd_first met at every corner, run R |
| F4 | hold-off code 1 cannot meet 0-10 ns | `holdoff` rows, codes 1, 8, 15, four DOUT phases, at every corner; logic bench `tb/quench_timer_tb.sv` (DOUT-to-REL 5h +- 2.5 ns at random phases) | met at every corner, run R; logic.failures = 0 |
| F5 | sense headroom at ss_cold, sense peak at ff | `thresh` (trip_margin_v locked row at ss_cold; own row `review_f5_tracking` on track_v); `event` sense_peak_v at every corner | met, run R |
| F6 | ringing and supply droop break the 5.5 V row | `event` stress_v over the whole run at every corner incl. ff_cold; decap in `decap` | met, run R (5.39 V at ff_cold, budget 5.4; 5.37 V on the schematic; rdrive's own drivers bench, with its own input edges, gives 5.41-5.435 V at ff on the extracted rdrive, within the 5.5 V limit); decap's own row: on-chip VQ droop 74-78 mV for a quench's charge on the extracted decap (budget 0.1 V) |
| F7 | event.ok could pass a broken circuit | `event.ok` as the architecture defines it (`benches/measure/event.py`, pytest cases in `tests/test_event.py`): exact DOUT and REL counts, held times, quiet anode, overlap by each switch's threshold and shoot-through from the switches' drain currents (event.shoot_ua, 0.15 nA at tt); logic bench case reset code 0 with an event in RESET | event.ok = 1 at tt, ss_hot, ff_cold, ff_hot and all 40 mismatch samples at tt, run R; shoot-through at most 0.03 uA, from XQSW's and XRSW's drain currents; 38 of 40 at ff_cold (M5, schematic; two gave no figure); logic.failures = 0 |
| F8 | charge misses its budget; photon 2 spoils the model row | own stretch row `review_f8_loop_delay` (event.loop_ns, printed); charge_stretch printed; the model compares photon 1 only (`model` bench, locked row model_charge at tt) | loop delay 1.39-1.70 ns tt/ff, up to 2.40 ns ss on the extracted top (1.44 / 1.95 ns on the schematic; budget 1.5/1.75: signoff/pending); charge up to 3.37 pC at ss_cold (stretch 3.0: missed, printed; 2.99 pC on the schematic); model_charge 2.50 % at tt (model 2.71 pC against 2.78 pC on the transistors), run R |

## Second review of the plan (cases R1-R5)

Each case held for the plan; the design review record ("second review of
the plan") says how, and this table names each case's test or run.

| # | case | test or run | latest result |
|---|---|---|---|
| R1 | an unregistered REL, RCH or FORCE can glitch into the asynchronous latch | REL, RCH and FORCE each come straight from a flip-flop (`rtl/quench_timer.sv`; REL through one inverter, held inverted in a reset-type flop for speed), decoded one cycle ahead; logic bench; the gate-level run (`flow/run.sh` then `tb/run_gatesim.sh`: the routed netlist with OpenSTA's SDF at ss 100 C 1.60 V in Icarus, the same bench in a gate-level mode, no X or Z after reset, one change per cause), own row `gatesim_bench` | logic.failures = 0; gatesim_failures = 0, run R (6381 with the hold-off counter off by one, by hand); its finding (the routed timer added about 2.2 ns from DOUT to REL at ss, which the holdoff bench left out) mended: the flow's delay cells on the ports gone, REL faster, and every front-end bench takes the routed timer's own delay at its supply (`flow/timer_delays.py`, 0.44-1.23 ns) |
| R2 | the RSW one-shot has no recovery time | `rdrive` has a discharge switch across the one-shot capacitor; `benches/blocks/drivers_tb.sp`: three 20 ns RESETs 5 ns apart | fixed: recovery 0.8-1.3 ns, capacitor at most 0.2 mV at each RESET start, at five corners; successive code-3 RESETs with photons wait for `modes` (signoff/pending) |
| R3 | the drawn top level is never checked | `layout/quench_fe.tcl` draws the top from the drawn leaves; `signoff/quench_fe.toml`: DRC (KLayout, Magic), LVS against `spice/quench_fe.spice` less its wire loads (`layout/lvs_netlist.py`), own row quench_time_top on its extraction | drawn, DRC-clean, LVS-matched; quench 2.18 ns tt, 2.82 ns ss_cold extracted (run L6); the specification's rows run on its extraction (signoff/quench.toml lists quench_fe with its layout; layout/top_netlist.py), run R |
| R4 | VSS and VSSQ join through the substrate | `lshift`, `qdrive`, `rdrive` have a body port VSUB, tied to VSS in `quench_fe`; VSSQ carries only sources and decap returns; every bench simulates it so | fixed in the schematics |
| R5 | the count-loss model treats RESET as dead time | `model/`: an arrival in RESET is one detection at RESET's end, in the formula (mean interval t_dead + exp(-n t_sensitive) / n) and in the seeded Poisson Monte Carlo (`model/montecarlo.py`); pytest compares them at three rates; `make linearity` | formula and Monte Carlo within about 0.5 % from 0.1 to 300 Mcps at codes 1, 8, 15; three transistor points at code 1 (extracted top, tt) count 11, 20, 35 against the rule's 11, 20, 36 on the same arrivals (docs/linearity.md) |

## Review of the first whole circuit (findings G1-G6)

Figures are from run R (the extracted top) unless marked schematic or
named otherwise.

| # | finding | test or run | latest result |
|---|---|---|---|
| G1 | the shifters' falling input led on one edge of each | `latch`: QIN/QINB and RIN/RINB from the latch state, each fall gated by its complement's rise; `benches/blocks/latch_tb.sp` prints the lead of the rising input on all four edges (q_det, q_rel, r_start, r_end _lead_ns); `event` stress_v at every corner; 40 samples at ff_cold outside CI (README) | rising input leads by 0.20-0.81 ns on every edge at tt, ss_hot, ff_cold (schematic) and 0.37-0.91 ns at the crossings (extracted latch, run X6); lowest shifter node -0.07 V (was -0.235 V); stress_v 5.39 V at ff_cold, run R (5.37 V on the schematic), and at most 5.369 V over 38 samples at ff_cold (M5) |
| G2 | a late re-arm could set the latch falsely | `latch`: an arm flag (set by DETB high, cleared by Q or FORCE) gates the set path; `latch_tb` case g2 (DETB back 3 ns after REL falls: no DOUT); own row `modes_late_rearm` (bench `modes_spad`: 2 pF SPAD, reset code 0, three photons, exactly three DOUT rises); `modes` benches print rearm_lead_ns | latch_tb g2_dout_max_v 0.1 mV at tt, ss_hot, ff_cold (schematic) and at most 1.1 mV at the crossings (extracted latch, run X6); 1.0 mV at most on the extracted latch (L6); modes_late_rearm met at every corner, run R |
| G3 | SENSE's p-well-to-deep-n-well junction left out | `sense`: CPW (the junction, from the kit's cj and cjsw at the planned 49.1 um^2 / 30 um well and its bias) and CDN on the tie; tie on VQ (least junction capacitance); detection speed regained with a low-Vt threshold nfet; `thresh` and `event` at every corner; the extracted SENSE capacitance against the estimate once sense is drawn | loop delay 2.36 -> 1.95 ns at ss_cold on the schematic with the junction in, 2.40 ns on the extracted top (budget 1.75: open); sigma of vth_anode_v 4.6 mV over 40 samples, run R; SENSE 43.5 fF on the schematic, 46.0 fF extracted by Magic and 57.2 fF with the junction estimates (the README) |
| G4 | the hold-off bench never tried the longest hold | `holdoff`: a photon scheduler beside the timer (benches/stim/holdoff_top.sv) measures the corner's own photon-to-DOUT delay in the run and places DOUT 0.05 ns before and after a falling edge and at the quarter phases; own row `review_g4_phase_reached` (place_err_ns <= 0.02) | every DOUT within 6.6 ps of its aim at every corner, run R; codes 1, 8, 15 at most 8.33, 43.34, 78.34 ns (ss_cold) |
| G5 | the VDD decap was undamped | `decap`: 43 pF of MIM behind 3.3 Ohm; `event` prints photonK_vdd_pp_mv, vdd_ring_mv and vdd_max_v at every corner; own rows `review_g5_vdd_ring` (<= 50 mV) and `review_g5_vdd_peak` (<= 2.03 V); `decap_tb` row vdd_ring | 26.1-43.2 mV at a photon on the extracted top, run R (11.8-22.1 mV on the schematic; was 69-117: the MIM plates over the VQ capacitors couple the 5 V returns into VSS); power-up peak 2.040 V at ff_cold, over the 2.03 V budget: open (signoff/pending); the peak, 2.04 V at ff_cold (run R14), stands out of reach on three attempts' records (docs/attempts/), which signoff accepts |
| G6 | the usable excess bias is not stated | `make vex` (the event bench over V_EX 1, 2, 3, 4, 4.5 V at every corner on the extracted top; `benches/vex/table.py`), the datasheet's excess-bias section | met: make vex at 8863520 (docs/vex.md): every photon counted once, quenched within 4.0 ns and reset within 5.0 ns at 2 to 4.5 V at tt, ss_cold and ss_hot, at 1 to 4.5 V at ff_cold and ff_hot; event.ok (photon 2's 1 ns) at 3 to 4.5 V at tt and ff, 4 to 4.5 V at ss_hot, none at ss_cold (the function row's miss) |

## Review of the drawn and extracted front end (findings H1-H6)

Figures are from the extracted top (`signoff sim signoff/quench.toml
BENCH --corner C`, runs of this issue named in `docs/failures.md`) unless
marked otherwise.

| # | finding | test or run | latest result |
|---|---|---|---|
| H1 | the threshold inverter's nfet is nfet_01v8_lvt where the specification names nfet_01v8, stated nowhere | kept as a stated deviation; `make deviation` (outside CI): a copy of the tree at HEAD with MN as nfet_01v8 (`benches/deviation/mn_nfet_01v8.patch`, schematic and layout, the product's W 6.7 um and L 0.15 um), built and extracted, event and thresh at five corners on the copy and on the product, `docs/deviation.md` side by side | recorded at commit 8863520 (`docs/deviation.md`): with nfet_01v8 event.ok = 0 at ss_cold and ss_hot (photon 2's DOUT 1.689 and 1.078 ns after GR; the product 1.314 and 0.954 ns), loop delay 2.711 ns at ss_cold (2.341), quench 3.071 ns (2.716), charge 3.57 pC (3.30), trip margin 0.355 V (0.399); tt, ff_cold, ff_hot pass on both. The README and the datasheet do not state it yet |
| H2 | the model's count rate misses a clock-phase wait after an arrival in RESET | the model's rule on the clock's edges (`model/equations.py`, `model/montecarlo.py`): two kinds of count, armed and reset, each with its own dead time; the model bench fits each corner's delay from RESET's end to capture (the routed timer's delay, RCH to GR, GR to DOUT measured with the avalanche held) from block runs of the extracted top; pytest with known answers (an edge missed by 0.1 ns waits one cycle, made by 0.1 ns none) and against the timer's RTL; `make linearity` from a clean clone (`docs/linearity.md`) | met: at 30, 100 and 300 Mcps (hold-off code 1, tt) the transistors count 10, 16 and 21 DOUTs and the rule on the same arrivals 10, 16 and 21, every count matched in order (the old rule: 11, 20, 36); formula and Monte Carlo within 0.41 %; a reset count's DOUT lands 0.32 ns past the falling sampling edge at tt and waits a cycle (20 ns a count at code 1); make linearity at 8863520 |
| H3 | the quench path waited for the shifter's slow edge | `qdrive` takes QH through NAND(QH, NOT GR) -> inverter -> GQ inverter (interlock against GR kept, stricter: QSW may turn on only below GR = 1.66 V at tt); `event` at every corner (loop_ns, charge_pc, quench_ns, stress_v, overlap); `drivers_tb`; `signoff/qdrive.toml` | loop delay 1.704 -> 1.470 ns at tt, 2.404 -> 2.212 ns at ss_cold; charge 3.37 -> 3.20 pC at ss_cold; overlap 0 at every corner (on the qdrive branch alone); in run R11, with the latch's changes of H6 and the shifter's power-up pull-down: loop 1.55 ns at tt, 2.34 ns at ss_cold, charge 3.30 pC at ss_cold, quench 1.99 / 2.72 ns, reset 2.45 / 3.42 ns (ss_hot), stress 5.39 V (ff_cold); budgets 1.5 / 1.75 ns and the 3.0 pC stretch still missed at the slow corners (signoff/pending) |
| H4 | no guard ring between the 5 V and 1.8 V areas at the top | `layout/quench_fe.tcl`: a continuous n-well ring (VDD) inside a continuous p+ ring (VSS) round sense's 1.8 V part and the latch; `signoff/quench_fe.toml` DRC and LVS; `docs/quench_fe.png` (drawn by `docs/quench_fe_png.py`) | SIGNOFF PASS (DRC in KLayout and Magic, LVS) in run R11; event figures within 4 mV and 5 ps of before (the rings' own change) |
| H5 | the trip margin is judged against the DC clamp, not the dynamic headroom | printed at every corner, the locked row unchanged: `thresh` sense_dyn_v and headroom_dyn_v (SENSE 1 ns after the anode passes VDD on the 1.25 V/ns ramp, less the deck's DC trip), `event` sense_1ns_v (the lower of photons 1 and 3), joined with thresh's trip at the same corner in `docs/deviation.md`; no own row (once the latch has set DETB is ignored until REL, so SENSE's level while the anode is held gates nothing; the set itself is review_f5_tracking) | make deviation at 8863520, product: at ss_cold SENSE 0.911 V (thresh) and 0.878 V (event) against the 1.002 V DC clamp, 0.308 and 0.275 V above the 0.603 V trip against the DC margin 0.399 V; 0.489-1.123 V at the other corners |
| H6 | a photon early in RESET could lock the pixel up | RESET's tail: the timer holds RCH one cycle past REL; the latch arms once REL and RCH are both low and does not set while RCH is high before the anode is reset (since I22 the reset driver's DONE lifts that, and an avalanche after it is counted at once), so an anode still above the trip when RCH falls is counted and quenched (`rtl/quench_timer.sv`, `xschem/latch.sch`); logic bench; `latch_alone_tb` rows tail_no_count and tail_count; bench `lockup` (500 Ohm SPAD, 1 pF + 3 pF board, V_EX 4 V, photons across RESET and its tail at reset codes 0 and 3) with own rows lockup_code0, lockup_code3, lockup_dead_time at every corner; `make lockup` sweep outside CI | lockup ok at all five corners in run R11, longest dead time 1.90 ns (ss_cold); the sweep docs/lockup.md: 70 runs, every case counted once and re-armed (before: 22 DOUTs for 32 photons at tt, the pixel dead for 60 ns); longest time with both switches off and the anode up 0.79-1.82 ns (limit 4 ns; 59.9 ns before); modes_late_rearm (G2) met at every corner, run R11 |

## Filed by a session

| # | finding | test or run | latest result |
|---|---|---|---|
| I22 | an avalanche that starts while the reset switch is on was quenched only after RESET, 8.4-11.8 ns from onset | locked rows quench_time_in_reset (event photons 2, 4) and quench_time_in_reset_code3 (modes), every corner | see the README's results |
| I25 | a photon landing as RCH falls pushed QH below ground: 5.53 V on xlsq's nfet and qdrive's MPA (slow, 1.62 V, VQ 5.25 V) | own rows rch_fall_stress, rch_fall_counted, rch_fall_placed (bench rch_fall, 25 onsets around RCH's fall) | see the README's results |
