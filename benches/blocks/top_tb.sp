top_tb: the drawn quench_fe alone, one photon from the armed state
* What it runs: quench_fe with the SPAD bench model (benches/spad.sp,
* V_EX = 4 V) behind its bond wire and pad, supplies behind bond wires
* (1 nH + 0.1 Ohm each), REL, RCH and FORCE from VDD-level sources through
* 1 kOhm with 100 ps edges, as the timer drives them; DOUT loaded with 20 fF.
*   0-15 ns   VQ ramps (VDD from 2 ns over 7 ns); OFF: FORCE and REL high
*   20 ns     FORCE falls, RCH rises: one RESET pulls the anode to 0 V
*   25 ns     REL and RCH fall: ARMED
*   40 ns     photon (0.5 ns, 50 ps edges)
* 55 ns transient (at 60 ns ff_cold lost its time step on the VQ bond wire).
* Prints (ns): quench_ns, avalanche onset (branch current above the
* latching current, 100 uA) -> anode (chip side) within 0.3 V of vq.
* A measure that fails prints no figure.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spad.sp
.include ../../build/lvs/quench_fe.spice
.param vdd=1.8 vq=5.0 vbd=20 vex=4
.option num_threads=1
* trapezoidal integration (gear collapsed the time step at photon onsets
* with the MOS decap)
.option method=trap

* supplies behind bond wires
Vvq vq_s 0 pwl(0 0 1p 0 15n {vq})
Lvq vq_s vq_b 1n
Rvq vq_b vqp 0.1
Vvdd vdd_s 0 pwl(0 0 2n 0 9n {vdd})
Lvdd vdd_s vdd_b 1n
Rvdd vdd_b vddp 0.1
Lvss vssp vss_b 1n
Rvss vss_b 0 0.1
Lvssq vssqp vssq_b 1n
Rvssq vssq_b 0 0.1

* SPAD: cathode at V_BD + V_EX through 10 Ohm with 10 nF; anode bond wire, pad
Vcath cath_s 0 {vbd+vex}
Rcath cath_s cath 10
Ccath cath 0 10n
xspad cath an ph spad
Lan an an_b 1n
Ran an_b anode 0.1
Cpad anode vssp 0.25p
Vph ph 0 pwl(0 0 40n 0 40.05n 1 40.55n 1 40.6n 0)

* timer outputs: VDD-level, 100 ps edges, through 1 kOhm
Brel rel_v 0 V = V(vdd_s) * V(rel_c)
Vrelc rel_c 0 pwl(0 1 25n 1 25.1n 0)
Bforce force_v 0 V = V(vdd_s) * V(force_c)
Vforcec force_c 0 pwl(0 1 20n 1 20.1n 0)
Brch rch_v 0 V = V(vdd_s) * V(rch_c)
Vrchc rch_c 0 pwl(0 0 20n 0 20.1n 1 25n 1 25.1n 0)
Rrel rel_v rel 1k
Rforce force_v force 1k
Rrch rch_v rch 1k
Cdout dout vssp 20f

xdut anode vddp vqp vssp vssqp dout rel rch force quench_fe

.csparam vqc={vq}
.save v(anode) v(vqp) v(dout) i(v.xspad.vav)
.control
set num_threads=1
tran 10p 55n
let iav = abs(i(v.xspad.vav))
let top = vqc - 0.3
meas tran t_on when iav=100u rise=1 from=39n
meas tran t_top when v(anode)=$&top rise=1 from=39n
let quench_ns = (t_top - t_on) * 1e9
if quench_ns > 0
  echo "quench_ns = $&quench_ns"
end
.endc
.end
