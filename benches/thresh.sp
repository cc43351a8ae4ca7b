thresh: sense loaded by latch, anode ramps and DC sweep (detection threshold, clamp, trip)
* What it runs: the sense cell with the latch as its load, the latch loaded by
* both level shifters (their outputs 10 fF each) and DOUT by 20 fF. The anode is driven from a PWL source through 50 Ohm into 1.25 pF
* (SPAD 1 pF + pad 0.25 pF).
*   0-5 ns    REL high: latch held in reset (defined start); FORCE pulse 1.5-3.5 ns
*   10-14 ns  anode 0 -> VQ at 1.25 V/ns (passive slope at onset), held
*   25 ns     REL rises (release); 26-27 ns anode VQ -> 0 (reset edge); REL falls at 35 ns
*   40-440 ns slow ramp 0 -> VQ -> 0 (25 mV/ns), latch left to set
*   a DC sweep of the anode 0 -> VQ (REL high) runs first.
* Prints (all from this deck):
*   vth_anode_v    anode voltage where DETB crosses VDD/2 (DC sweep)
*   trip_v         SENSE at that point: the inverter trip (DC)
*   clamp_v        SENSE with the anode at VQ (DC, bleed only)
*   trip_margin_v  clamp_v - trip_v
*   track_v        highest SENSE during the 1.25 V/ns ramp minus trip_v
*   sense_dyn_v    SENSE 1 ns after the anode passes VDD on the 1.25 V/ns ramp
*                  (review H5: the headroom while detecting, not the DC clamp)
*   headroom_dyn_v sense_dyn_v - trip_v (the DC trip of this deck)
*   vth_slow_v     anode at DETB falling on the slow ramp; rearm_slow_v on its way down
*   det_delay_ns   anode crossing vth_anode_v -> DETB at VDD/2 on the fast ramp
*   vdet_fast_v    anode voltage when DETB crosses VDD/2 on the fast ramp
*   qin_delay_ns   anode crossing vth_anode_v -> QIN at VDD/2 (sense + latch)
*   lsq_delay_ns   the same to the q level shifter's OUTB at VQ/2 (the quench drive)
*   sense_peak_v   highest SENSE over the whole transient
*   rearm_ns       anode below 0.25 V (release edge) -> DETB back above VDD/2
*   dout_rel_v     DOUT 3 ns after REL fell with the anode at 0 V (0 = no false set)
*   dout_hold_v    DOUT while held (anode at VQ, REL low): VDD = set
*   dout_relhi_v   DOUT with REL high and DETB still low (review F1): 0 = reset wins
*   qin_force_v, dout_force_v   QIN and DOUT during the FORCE pulse, latch in
*                  reset (review F3): QIN = VDD, DOUT = 0
*   ianode_ua      current the cell draws from the anode held at VQ (DC)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/sense.spice
.include ../build/xschem/latch.spice
.include ../build/xschem/lshift.spice
.param vdd=1.8 vq=5.0
.option num_threads=1

* reference nodes, so that the control block can read the corner's supplies
VREFD REFD 0 {vdd}
RREFD REFD 0 1meg
VREFQ REFQ 0 {vq}
RREFQ REFQ 0 1meg

VDD VDD 0 {vdd}

* anode: source, 50 Ohm, SPAD + pad capacitance
VA AS 0 pwl(0 0 10n 0 '10n+vq/1.25*1n' {vq} 26n {vq} 27n 0 40n 0 240n {vq} 440n 0)
RA AS ANODE 50
CA ANODE 0 1.25p

* timer outputs through 1 kOhm with 100 ps edges
VREL RELS 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
RREL RELS REL 1k
VFORCE FORCES 0 pwl(0 0 1.5n 0 1.6n {vdd} 3.5n {vdd} 3.6n 0)
RFORCE FORCES FORCE 1k
VRCH RCHS 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
RRCH RCHS RCH 1k

XS ANODE SENSE DETB VDD 0 VQ sense
* the reset driver's reset-done and re-avalanche inputs at their idle level
* (VDD: the anode not reset in a RESET, no re-avalanche); this bench drives
* REL and RCH as the timer does, with the anode ramped by the bench
XL DETB REL FORCE RCH QIN QINB RIN RINB DOUT VDD 0 VDD VDD latch
* the latch's real loads: both level shifters (q and r), their outputs loaded
* with 10 fF standing in for the drivers' first gates; DOUT 20 fF + bridge
VQ VQ 0 {vq}
XLSQ QIN QINB LQ LQB VDD VQ 0 0 lshift
XLSR RIN RINB LR LRB VDD VQ 0 0 lshift
CLQ LQ 0 10f
CLQB LQB 0 10f
CLR LR 0 10f
CLRB LRB 0 10f
CDOUT DOUT 0 20f

.control
set num_threads=1
op
let vddv = v(refd)
let vqv = v(refq)
let hvv = vddv/2
let vqlov = vqv - 0.001
set vddval = "$&vddv"
* copy into variables: each analysis below opens its own plot
set hv = "$&hvv"
set vq = "$&vqv"
let hqv = vqv/2
set hq = "$&hqv"
set vqlo = "$&vqlov"

dc VA 0 $vq 0.002
meas dc m_vth find v(anode) when v(detb)=$hv fall=1
meas dc m_trip find v(sense) when v(detb)=$hv fall=1
meas dc m_clamp find v(sense) at=$vqlo
meas dc ia find i(VA) at=$vqlo
let trip_margin_v = m_clamp - m_trip
let ianode_ua = -ia*1e6
set vth = "$&m_vth"
set trip = "$&m_trip"
echo "vth_anode_v = $&m_vth"
echo "trip_v = $&m_trip"
echo "clamp_v = $&m_clamp"
echo "trip_margin_v = $&trip_margin_v"
echo "ianode_ua = $&ianode_ua"

tran 5p 450n 0 20p
meas tran tcross when v(anode)=$vth rise=1 from=9n to=25n
meas tran tdet_fast when v(detb)=$hv fall=1 from=9n to=25n
meas tran m_vdet find v(anode) at=$&tdet_fast
meas tran tqin_fast when v(qin)=$hv rise=1 from=9n to=25n
meas tran tlqb_fast when v(lqb)=$hq fall=1 from=9n to=25n
meas tran sense_max_fast max v(sense) from=9n to=25n
meas tran tvdd_fast when v(anode)=$vddval rise=1 from=9n to=25n
let tdyn = tvdd_fast + 1n
meas tran m_sense_dyn find v(sense) at=$&tdyn
meas tran m_speak max v(sense) from=1n to=450n
meas tran tlow when v(anode)=0.25 fall=1 from=25n to=35n
meas tran tup when v(detb)=$hv rise=1 from=25n to=35n
meas tran m_dout find v(dout) at=38n
meas tran m_dout_hold find v(dout) at=24n
meas tran m_dout_rel find v(dout) at=30n
meas tran m_qin_force find v(qin) at=3.4n
meas tran m_dout_force find v(dout) at=3.4n
meas tran m_vslow find v(anode) when v(detb)=$hv fall=1 from=40n to=240n
meas tran m_vrearm find v(anode) when v(detb)=$hv rise=1 from=240n to=440n
let track_v = sense_max_fast - $trip
let headroom_dyn_v = m_sense_dyn - $trip
let rearm_ns = (tup - tlow)*1e9
let det_delay_ns = (tdet_fast - tcross)*1e9
* DOUT's magnitudes: a low DOUT is judged against a lone max (a few nV
* below ground must not read as better than 0)
let dout_relhi_v = abs(m_dout_rel)
let dout_force_v = abs(m_dout_force)
let qin_delay_ns = (tqin_fast - tcross)*1e9
let lsq_delay_ns = (tlqb_fast - tcross)*1e9
echo "track_v = $&track_v"
echo "sense_dyn_v = $&m_sense_dyn"
echo "headroom_dyn_v = $&headroom_dyn_v"
echo "vth_slow_v = $&m_vslow"
echo "rearm_slow_v = $&m_vrearm"
echo "det_delay_ns = $&det_delay_ns"
echo "vdet_fast_v = $&m_vdet"
echo "qin_delay_ns = $&qin_delay_ns"
echo "lsq_delay_ns = $&lsq_delay_ns"
echo "sense_peak_v = $&m_speak"
echo "rearm_ns = $&rearm_ns"
echo "dout_rel_v = $&m_dout"
echo "dout_hold_v = $&m_dout_hold"
echo "dout_relhi_v = $&dout_relhi_v"
echo "qin_force_v = $&m_qin_force"
echo "dout_force_v = $&dout_force_v"
.endc
.end
