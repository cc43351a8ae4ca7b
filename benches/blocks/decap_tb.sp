decap_tb: the decap alone behind its bond wires, one quench's charge from VQ and a photon's kick into VSS
* Block bench of `decap` (architecture, budgets: on-chip VQ droop <= 0.1 V per
* event; VDD - VSS within 50 mV peak-to-peak at a photon). Supplies and grounds
* reach the cell through 1 nH + 0.1 Ohm, as in the front end's bench. At 20 ns a
* quench's charge leaves VQ for VSSQ on the chip's side: 17.5 mA for 0.5 ns
* (0.1 ns edges), 8.75 pC ~ 1.6 pF x 5.25 V, the anode's charge at the highest
* VQ. At 40 ns the anode's edge pushes 6 mA for 0.3 ns from the pad into VSS,
* returning through the cathode (the bench's ground): the kick seen in the
* event bench. Prints (name = number):
*   vq_droop_v   on-chip VQ - VSSQ at rest minus its lowest value after 20 ns
*   vq_ring_v    highest VQ - VSSQ after 20 ns minus its value at rest
*   vdd_ring_mv  peak-to-peak of on-chip VDD - VSS over 39-60 ns
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/decap.spice
.param vdd=1.8 vq=5.0
.option num_threads=1 method=gear

Vvq vq_s 0 pwl(0 0 1n 0 11n {vq})
Lvq vq_s vq_b 1n
Rvq vq_b vqc 0.1
Vvdd vdd_s 0 pwl(0 0 1n 0 8n {vdd})
Lvdd vdd_s vdd_b 1n
Rvdd vdd_b vddc 0.1
Lvss vssc vss_b 1n
Rvss vss_b 0 0.1
Lvssq vssqc vssq_b 1n
Rvssq vssq_b 0 0.1

xdut vqc vddc vssc vssqc decap
* the quench's charge, VQ to VSSQ on the chip's side
Iq vqc vssqc pwl(0 0 20n 0 20.1n 17.5m 20.5n 17.5m 20.6n 0)
* the anode's kick: from the pad into VSS, back through the bench's ground
Ik 0 vssc pwl(0 0 40n 0 40.1n 6m 40.3n 6m 40.4n 0)

.tran 5p 60n 0 20p
.control
set num_threads=1
run
let vqd = v(vqc) - v(vssqc)
let vdi = v(vddc) - v(vssc)
meas tran vq_rest find vqd at=19.9n
meas tran vq_min min vqd from=20n to=38n
meas tran vq_max max vqd from=20n to=38n
meas tran vd_min min vdi from=39n to=60n
meas tran vd_max max vdi from=39n to=60n
let vq_droop_v = vq_rest - vq_min
let vq_ring_v = vq_max - vq_rest
let vdd_ring_mv = (vd_max - vd_min) * 1000
echo "vq_droop_v = $&vq_droop_v"
echo "vq_ring_v = $&vq_ring_v"
echo "vdd_ring_mv = $&vdd_ring_mv"
.endc
.end
