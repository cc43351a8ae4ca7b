model trip: the detection threshold of the drawn top (DC)
* Written into the run folder by model/bench.py, which fills in the @...@
* fields (the corner's header and netlist, VDD and VQ). The top with REL
* high (latch held clear), FORCE and RCH low (both switches off), the anode
* swept 0 -> 1.2 V: V_trip where DETB crosses VDD/2 (written to trip.raw).
.include @HEADER@
.include @NETLIST@
.option num_threads=1
Vvq vqp 0 @VQ@
Vvdd vddp 0 @VDD@
Vrel rel 0 @VDD@
Vforce force 0 0
Vrch rch 0 0
Va anode 0 0
xdut anode vddp vqp 0 0 dout rel rch force quench_fe
Cdout dout 0 20f
.control
set num_threads=1
dc Va 0 1.2 0.004
write trip.raw v(anode) v(xdut.detb)
.endc
.end
