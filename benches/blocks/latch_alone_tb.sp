latch_alone_tb: latch alone, its shifters as capacitive loads: power-up, arming (G2), F1, FORCE (F3), set path, edge order (G1), counts in RESET (DONELB, REAVLB)
* Block bench of the drawn latch. Run: signoff sim signoff/latch.toml latch_alone_tb --corner tt
* (the extracted layout; add --schematic for the schematic). Plain ngspice: make netlists &&
* cd benches/blocks && ngspice -b latch_alone_tb.sp (tt, 27 C, schematic).
* A copy of latch_tb.sp with the two level shifters replaced by the capacitance of their
* inputs: each lshift input (IN, INB) takes 24.6 fF of charge per rising 1.8 V edge and 23.6 fF
* per falling one (schematic lshift at tt, IN and INB complementary as the latch drives them,
* outputs loaded with 10 fF): 24 fF a pin. So the latch's own layout is what is judged, and no
* 5 V cell has to be drawn with it. The shifters' kick figures stay in latch_tb and the event bench.
* The latch's inputs come through 1 kOhm with 100 ps edges (the timer's bridges; DETB
* likewise, standing in for the sense inverter). Loads: 24 fF of shifter input plus 10 fF of wire
* on QIN, QINB, RIN, RINB, 4 fF on DETB, 20 fF on DOUT. VDD ramps 1-3 ns (datasheet order).
* DONELB and REAVLB (the reset driver's flags: DONELB low once the reset switch has reset
* the anode in this RESET, REAVLB low once the anode has risen back above the driver's
* detector after that) also come through 1 kOhm with 100 ps edges, at their idle level
* VDD until 170 ns, so every case before then is the latch's behaviour without them.
* Sequence (ns):
*   0-10    power-up in OFF: REL and FORCE high (timer in reset), DETB low (anode at VQ)
* RCH falls one cycle (5 ns) after REL, as the timer makes it (RESET's tail, H6).
*   10      gate high: FORCE falls, RCH rises (RESET, REL still high); 11 DETB rises (clear)
*   20      REL falls: armed; 25 RCH falls
*   30      case A: DETB falls (a detection): Q, QIN, DOUT rise
*   45      REL, RCH rise (release) with DETB still low: case F1 (det = REL = 1 -> Q = 0)
*   50      case G2: REL falls with DETB STILL LOW (late re-arm); 53 DETB rises; 55 RCH falls
*   65      case C: a clean DETB fall after the late re-arm sets the latch normally
*   80      REL, RCH rise; 81 DETB rises; 90 REL falls: armed; 93 RCH falls
*   97-102  case D: FORCE pulse while armed: QIN rises, no DOUT; 107 DETB falls: sets
*   115     REL, RCH rise; 116 DETB rises; 125 REL falls; 130 RCH falls
*   135     DETB falls: sets; 140 REL, RCH rise (release) with DETB held low
*   150     case H6: REL falls with DETB still low (an avalanche held through the reset
*           switch): no set; 155 RCH falls with DETB low: the latch arms, sets, DOUT rises
*   165     REL, RCH rise; 168 DETB rises (a seen-clear SENSE in this RESET)
*   172     case in_reset_count: DONELB falls (the anode reset); 176 DETB falls (a photon
*           in RESET): the latch sets, DOUT and QIN rise; 180 REL and RCH fall (the timer
*           captures and holds); 181 DONELB rises (RCH fell): Q and DOUT stay up
*   190     REL, RCH rise with DONELB high (release): Q and DOUT fall; DETB stays low
*   193     case reset_no_count: DONELB falls in this RESET with DETB low throughout and
*           REAVLB high (no seen-clear, no re-avalanche): no set; 200 REL falls;
*           205 RCH falls (DETB still low: the H6 tail count); 206 DONELB rises
*   215     REL, RCH rise (release) with DETB low; 218 case reav_count: DONELB falls;
*           222 REAVLB falls (the anode back above the detector): DOUT rises;
*           226 REL, RCH fall (capture); 227 DONELB, REAVLB rise; 235 REL, RCH rise;
*           238 DETB rises
*   245     case off_masked: FORCE rises, RCH falls (OFF: FORCE and REL high, RCH low);
*           248 DONELB and REAVLB fall (their drivers' idle levels absent, as below
*           VDD ~ 1 V at power-up); 252 DETB falls (anode up): the latch stays clear
* Prints (name = number; times in ns between 50 % crossings, voltages in V):
*   pu_dout_max_v   highest DOUT over power-up and OFF (0-10 ns): 0 = no false count
*   pu_q_v, pu_arm_v  Q and the ARM flag at 9.5 ns (defined: both 0); pu_qin_v QIN then (VDD)
*   arm_v           ARM at 19.5 ns, after DETB rose during the RESET (VDD = armed)
*   a_qin_ns, a_dout_ns   DETB fall -> QIN rise, -> DOUT rise (case A)
*   f1_q_v, f1_dout_v     Q and DOUT at 49 ns: REL high, DETB low (0 = reset wins)
*   g2_detb_after_rel_ns  DETB's rise minus REL's fall (> 0: DETB still low at REL's fall)
*   g2_q_max_v, g2_dout_max_v, g2_qin_max_v  highest Q, DOUT, QIN over 50-64.9 ns (0 = no set)
*   g2_arm_v        ARM at 64.5 ns (VDD: armed by the late DETB rise)
*   h6_dout_max_v   highest DOUT over 142-154.9 ns (0: no set while RCH is high)
*   h6_dout_ns      RCH's fall at 155 ns -> DOUT rise (the count of an avalanche held in RESET)
*   h6_dout_v       DOUT at 162 ns (VDD)
*   c_qin_ns, c_dout_ns   case C, as case A; c_dout_v DOUT at 75 ns (VDD)
*   d_qin_v, d_dout_max_v  QIN at 101 ns (VDD) and the highest DOUT over 97-106.9 ns (0)
*   d_dout_v        DOUT at 112 ns (VDD: set by the detection after FORCE)
*   q_det_lead_ns   QINB fall minus QIN rise at detection (> 0: the rising input leads)
*   q_rel_lead_ns   QIN fall minus QINB rise at release
*   r_start_lead_ns RINB fall minus RIN rise at RESET's start (45 ns)
*   r_end_lead_ns   RIN fall minus RINB rise at RESET's end (RCH's fall, 55 ns)
*   in_reset_dout_ns, in_reset_qin_ns  DETB's fall at 176 ns -> DOUT rise, -> QIN rise
*   in_reset_hold_min_v  lowest of Q, QIN and DOUT over 177.5-189.9 ns (VDD: held through
*                   REL's fall and DONELB's rise)
*   in_reset_release_max_v  highest of Q and DOUT over 193-199 ns, after REL rose at
*                   190 ns with DONELB high (0: the release clears)
*   reset_dout_max_v  highest DOUT over 193-204.9 ns: DONELB low, DETB low, REAVLB high
*   reav_dout_ns    REAVLB's fall at 222 ns -> DOUT rise (DETB low throughout)
*   off_dout_max_v, off_q_max_v, off_qin_min_v  over 248-262 ns (OFF, DONELB and REAVLB
*                   low, DETB low from 252 ns): DOUT and Q 0, QIN VDD
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/latch.spice
.param vdd=1.8 vq=5.0
* temperature: 27 C by default; signoff sets the corner's
.option num_threads=1

* ---- supplies
VDD vdd 0 pwl(0 0 1n 0 3n {vdd})
VREFD refd 0 {vdd}
RREFD refd 0 1meg

* ---- inputs through 1 kOhm, 100 ps edges (levels follow VDD's ramp)
VREL rels 0 pwl(0 0 1n 0 3n {vdd} 20n {vdd} 20.1n 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0
+ 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 115n 0 115.1n {vdd} 125n {vdd} 125.1n 0
+ 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 165n 0 165.1n {vdd} 180n {vdd} 180.1n 0
+ 190n 0 190.1n {vdd} 200n {vdd} 200.1n 0 215n 0 215.1n {vdd} 226n {vdd} 226.1n 0
+ 235n 0 235.1n {vdd})
VRCH rchs 0 pwl(0 0 10n 0 10.1n {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0
+ 80n 0 80.1n {vdd} 93n {vdd} 93.1n 0 115n 0 115.1n {vdd} 130n {vdd} 130.1n 0
+ 140n 0 140.1n {vdd} 155n {vdd} 155.1n 0 165n 0 165.1n {vdd} 180n {vdd} 180.1n 0
+ 190n 0 190.1n {vdd} 205n {vdd} 205.1n 0 215n 0 215.1n {vdd} 226n {vdd} 226.1n 0
+ 235n 0 235.1n {vdd} 245n {vdd} 245.1n 0)
VFORCE forces 0 pwl(0 0 1n 0 3n {vdd} 10n {vdd} 10.1n 0 97n 0 97.1n {vdd} 102n {vdd} 102.1n 0
+ 245n 0 245.1n {vdd})
VDETB detbs 0 pwl(0 0 11n 0 11.1n {vdd} 30n {vdd} 30.1n 0 53n 0 53.1n {vdd} 65n {vdd} 65.1n 0
+ 81n 0 81.1n {vdd} 107n {vdd} 107.1n 0 116n 0 116.1n {vdd} 135n {vdd} 135.1n 0 168n 0 168.1n {vdd}
+ 176n {vdd} 176.1n 0 238n 0 238.1n {vdd} 252n {vdd} 252.1n 0)
VDONELB donelbs 0 pwl(0 0 1n 0 3n {vdd} 172n {vdd} 172.1n 0 181n 0 181.1n {vdd}
+ 193n {vdd} 193.1n 0 206n 0 206.1n {vdd} 218n {vdd} 218.1n 0 227n 0 227.1n {vdd}
+ 248n {vdd} 248.1n 0)
VREAVLB reavlbs 0 pwl(0 0 1n 0 3n {vdd} 222n {vdd} 222.1n 0 227n 0 227.1n {vdd}
+ 248n {vdd} 248.1n 0)
RREL rels rel 1k
RRCH rchs rch 1k
RFORCE forces force 1k
RDETB detbs detb 1k
RDONELB donelbs donelb 1k
RREAVLB reavlbs reavlb 1k

* ---- the latch and its loads
XL detb rel force rch qin qinb rin rinb dout vdd 0 donelb reavlb latch
* lshift inputs: 24 fF each (see the header)
CLSQ qin 0 24f
CLSQB qinb 0 24f
CLSR rin 0 24f
CLSRB rinb 0 24f
CWQ qin 0 10f
CWQB qinb 0 10f
CWR rin 0 10f
CWRB rinb 0 10f
CWD detb 0 4f
CDOUT dout 0 20f

.control
set num_threads=1
save v(detb) v(rel) v(rch) v(force) v(qin) v(qinb) v(rin) v(rinb) v(dout) v(donelb) v(reavlb)
+ v(xl.q) v(xl.qb) v(xl.arm) v(xl.armb) v(xl.enb) v(refd)
tran 2p 265n
let hvv = v(refd)[0]/2
set hv = "$&hvv"
meas tran m_pu_dout max v(dout) from=0 to=10n
meas tran m_pu_q find v(xl.q) at=9.5n
meas tran m_pu_arm find v(xl.arm) at=9.5n
meas tran m_pu_qin find v(qin) at=9.5n
meas tran m_arm find v(xl.arm) at=19.5n
meas tran ta_det when v(detb)=$hv fall=1 from=29n to=35n
meas tran ta_qin when v(qin)=$hv rise=1 from=29n to=35n
meas tran ta_dout when v(dout)=$hv rise=1 from=29n to=35n
meas tran ta_qinb when v(qinb)=$hv fall=1 from=29n to=35n
meas tran tr_qinb when v(qinb)=$hv rise=1 from=44n to=50n
meas tran tr_qin when v(qin)=$hv fall=1 from=44n to=50n
meas tran ts_rin when v(rin)=$hv rise=1 from=44n to=50n
meas tran ts_rinb when v(rinb)=$hv fall=1 from=44n to=50n
meas tran te_rinb when v(rinb)=$hv rise=1 from=54.5n to=60n
meas tran te_rin when v(rin)=$hv fall=1 from=54.5n to=60n
meas tran m_f1_q find v(xl.q) at=49n
meas tran m_f1_dout find v(dout) at=49n
meas tran tg_rel when v(rel)=$hv fall=1 from=49n to=52n
meas tran tg_detb when v(detb)=$hv rise=1 from=52n to=55n
meas tran m_g2_q max v(xl.q) from=50n to=64.9n
meas tran m_g2_dout max v(dout) from=50n to=64.9n
meas tran m_g2_qin max v(qin) from=50n to=64.9n
meas tran m_g2_arm find v(xl.arm) at=64.5n
meas tran tc_det when v(detb)=$hv fall=1 from=64n to=70n
meas tran tc_qin when v(qin)=$hv rise=1 from=64n to=70n
meas tran tc_dout when v(dout)=$hv rise=1 from=64n to=70n
meas tran m_c_dout find v(dout) at=75n
meas tran m_d_qin find v(qin) at=101n
meas tran m_d_dout max v(dout) from=97n to=106.9n
meas tran m_d_dout2 find v(dout) at=112n
meas tran m_h6_dout max v(dout) from=142n to=154.9n
meas tran th_rch when v(rch)=$hv fall=1 from=154n to=157n
meas tran th_dout when v(dout)=$hv rise=1 from=154n to=160n
meas tran m_h6_dout2 find v(dout) at=162n
let a_qin_ns = (ta_qin - ta_det)*1e9
let a_dout_ns = (ta_dout - ta_det)*1e9
let c_qin_ns = (tc_qin - tc_det)*1e9
let c_dout_ns = (tc_dout - tc_det)*1e9
let g2_detb_after_rel_ns = (tg_detb - tg_rel)*1e9
let q_det_lead_ns = (ta_qinb - ta_qin)*1e9
let q_rel_lead_ns = (tr_qin - tr_qinb)*1e9
let r_start_lead_ns = (ts_rinb - ts_rin)*1e9
let r_end_lead_ns = (te_rin - te_rinb)*1e9
let h6_dout_ns = (th_dout - th_rch)*1e9
* counts in RESET (DONELB, REAVLB)
meas tran ti_det when v(detb)=$hv fall=1 from=175n to=178n
meas tran ti_dout when v(dout)=$hv rise=1 from=175n to=178n
meas tran ti_qin when v(qin)=$hv rise=1 from=175n to=178n
meas tran m_ih_q min v(xl.q) from=177.5n to=189.9n
meas tran m_ih_qin min v(qin) from=177.5n to=189.9n
meas tran m_ih_dout min v(dout) from=177.5n to=189.9n
meas tran m_ir_q max v(xl.q) from=193n to=199n
meas tran m_ir_dout max v(dout) from=193n to=199n
meas tran m_rn_dout max v(dout) from=193n to=204.9n
meas tran tv_reavlb when v(reavlb)=$hv fall=1 from=221n to=224n
meas tran tv_dout when v(dout)=$hv rise=1 from=221n to=225n
meas tran m_off_dout max v(dout) from=248n to=262n
meas tran m_off_q max v(xl.q) from=248n to=262n
meas tran m_off_qin min v(qin) from=248n to=262n
let in_reset_dout_ns = (ti_dout - ti_det)*1e9
let in_reset_qin_ns = (ti_qin - ti_det)*1e9
let in_reset_hold_min_v = min(min(m_ih_q, m_ih_qin), m_ih_dout)
let in_reset_release_max_v = max(m_ir_q, m_ir_dout)
let reav_dout_ns = (tv_dout - tv_reavlb)*1e9
echo "pu_dout_max_v = $&m_pu_dout"
echo "pu_q_v = $&m_pu_q"
echo "pu_arm_v = $&m_pu_arm"
echo "pu_qin_v = $&m_pu_qin"
echo "arm_v = $&m_arm"
echo "a_qin_ns = $&a_qin_ns"
echo "a_dout_ns = $&a_dout_ns"
echo "f1_q_v = $&m_f1_q"
echo "f1_dout_v = $&m_f1_dout"
echo "g2_detb_after_rel_ns = $&g2_detb_after_rel_ns"
echo "g2_q_max_v = $&m_g2_q"
echo "g2_dout_max_v = $&m_g2_dout"
echo "g2_qin_max_v = $&m_g2_qin"
echo "g2_arm_v = $&m_g2_arm"
echo "c_qin_ns = $&c_qin_ns"
echo "c_dout_ns = $&c_dout_ns"
echo "c_dout_v = $&m_c_dout"
echo "d_qin_v = $&m_d_qin"
echo "d_dout_max_v = $&m_d_dout"
echo "d_dout_v = $&m_d_dout2"
echo "h6_dout_max_v = $&m_h6_dout"
echo "h6_dout_ns = $&h6_dout_ns"
echo "h6_dout_v = $&m_h6_dout2"
echo "q_det_lead_ns = $&q_det_lead_ns"
echo "q_rel_lead_ns = $&q_rel_lead_ns"
echo "r_start_lead_ns = $&r_start_lead_ns"
echo "r_end_lead_ns = $&r_end_lead_ns"
echo "in_reset_dout_ns = $&in_reset_dout_ns"
echo "in_reset_qin_ns = $&in_reset_qin_ns"
echo "in_reset_hold_min_v = $&in_reset_hold_min_v"
echo "in_reset_release_max_v = $&in_reset_release_max_v"
echo "reset_dout_max_v = $&m_rn_dout"
echo "reav_dout_ns = $&reav_dout_ns"
echo "off_dout_max_v = $&m_off_dout"
echo "off_q_max_v = $&m_off_q"
echo "off_qin_min_v = $&m_off_qin"
.endc
.end
