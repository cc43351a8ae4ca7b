sense_tb: sense alone, anode ramp at the passive slope, detection delay and sense peak
* What it runs: one sense cell. The anode is driven by a ramp at the
* architecture's passive slope (1.25 V/ns, V_EX / tau at onset) from 0 V to
* VQ + 0.1 V (the anode's overshoot budget, F6) through 50 Ohm into 1.25 pF
* (the SPAD, pad and drains on the anode), back to VQ in 0.5 ns, then held.
* DETB carries the latch's set gate (8 fF). VDD and VQ are ideal: the VDD
* ring's 50 mV (dVDD) is left out here and taken off the sense peak's bound.
*   1 ns        the anode starts to rise from 0 V (armed)
*   1-5 ns      ramp to VQ + 0.1 V: DETB falls, SENSE clamps
*   5-12 ns     anode back to VQ and held: SENSE settles at its clamp
* Prints (this deck):
*   det_ns        anode (chip side) rising through 0.6 V -> DETB falling
*                 through VDD/2 (0.6 V: the highest trip, ss_cold, thresh)
*   anode_det_v   the anode's voltage when DETB falls through VDD/2
*   sense_peak_v  highest SENSE during the run (the 1.8 V gates' stress)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/sense.spice
.param vdd=1.8 vq=5.0
.option num_threads=1

VDD vdd 0 {vdd}
VQ vq 0 {vq}
* anode source: 0 V until 1 ns, then 1.25 V/ns to VQ + 0.1 V, back to VQ
VA asrc 0 pwl(0 0 1n 0 {1n + (vq+0.1)/1.25e9} {vq+0.1} {1.5n + (vq+0.1)/1.25e9} {vq} 12n {vq})
RA asrc anode 50
CA anode 0 1.25p

XDUT anode sense detb vdd 0 vq sense
CDET detb 0 8f

.save v(anode) v(sense) v(detb) v(vdd)
.control
set num_threads=1
tran 2p 12n
let hv = vecmax(v(vdd)) / 2
meas tran t_det trig v(anode) val=0.6 rise=1 targ v(detb) val=$&hv fall=1
meas tran t_df when v(detb)=$&hv fall=1
meas tran anode_det_v find v(anode) at=$&t_df
meas tran sense_peak_v max v(sense)
let det_ns = t_det * 1e9
echo "det_ns = $&det_ns"
echo "anode_det_v = $&anode_det_v"
echo "sense_peak_v = $&sense_peak_v"
.endc
.end
