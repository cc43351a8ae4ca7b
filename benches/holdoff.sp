holdoff: held time at hold-off codes 1, 8 and 15, four DOUT phases each
* Architecture, "Benches": as event (whole front end, SPAD, timer through
* d_cosim), reset code 0. Four photons a code, their DOUT edges a quarter
* cycle apart; the first of each code is placed so that DOUT crosses VDD/2
* 0.05 ns before a falling clock edge (the synchroniser's first sampling
* edge) at tt, with tdout the photon-to-DOUT delay measured by the event
* bench at tt. benches/holdoff_post.py prints codeN_ns, the held time
* farthest from 5h ns, and each DOUT's distance to its nearest falling edge.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/sense.spice
.include ../build/xschem/latch.spice
.include ../build/xschem/lshift.spice
.include ../build/xschem/qdrive.spice
.include ../build/xschem/rdrive.spice
.include ../build/xschem/decap.spice
.include $ROOT/spice/quench_fe.spice
.include $ROOT/benches/spad.sp
.param vdd=1.8 vq=5.0
.param vbd=20 vex=4
.option num_threads=1 method=gear

.include $ROOT/benches/frontend_env.sp

* photon-to-DOUT delay at tt (event bench), ns
.param tdout=1.17
* code 1 from 40 ns, code 8 from 160 ns, code 15 from 420 ns; photons at
* falling edge + phase - 0.05 ns - tdout, phases 0, 1.25, 2.5, 3.75 ns
.param tp1={42.45 - tdout}   tp2={73.7 - tdout}   tp3={104.95 - tdout}  tp4={136.2 - tdout}
.param tp5={162.45 - tdout}  tp6={228.7 - tdout}  tp7={294.95 - tdout}  tp8={361.2 - tdout}
.param tp9={422.45 - tdout}  tp10={523.7 - tdout} tp11={624.95 - tdout} tp12={726.2 - tdout}
Vph ph 0 pwl(0 0
+ {tp1*1n} 0 {tp1*1n+50p} 1 {tp1*1n+500p} 1 {tp1*1n+550p} 0
+ {tp2*1n} 0 {tp2*1n+50p} 1 {tp2*1n+500p} 1 {tp2*1n+550p} 0
+ {tp3*1n} 0 {tp3*1n+50p} 1 {tp3*1n+500p} 1 {tp3*1n+550p} 0
+ {tp4*1n} 0 {tp4*1n+50p} 1 {tp4*1n+500p} 1 {tp4*1n+550p} 0
+ {tp5*1n} 0 {tp5*1n+50p} 1 {tp5*1n+500p} 1 {tp5*1n+550p} 0
+ {tp6*1n} 0 {tp6*1n+50p} 1 {tp6*1n+500p} 1 {tp6*1n+550p} 0
+ {tp7*1n} 0 {tp7*1n+50p} 1 {tp7*1n+500p} 1 {tp7*1n+550p} 0
+ {tp8*1n} 0 {tp8*1n+50p} 1 {tp8*1n+500p} 1 {tp8*1n+550p} 0
+ {tp9*1n} 0 {tp9*1n+50p} 1 {tp9*1n+500p} 1 {tp9*1n+550p} 0
+ {tp10*1n} 0 {tp10*1n+50p} 1 {tp10*1n+500p} 1 {tp10*1n+550p} 0
+ {tp11*1n} 0 {tp11*1n+50p} 1 {tp11*1n+500p} 1 {tp11*1n+550p} 0
+ {tp12*1n} 0 {tp12*1n+50p} 1 {tp12*1n+500p} 1 {tp12*1n+550p} 0)
* code pins: 1 (0001) until 150 ns, 8 (1000) until 410 ns, then 15 (1111);
* each change falls while the front end is armed. Reset code 0.
Vh3 h3_a 0 pwl(0 0 150n 0 150.1n {vdd})
Vh2 h2_a 0 pwl(0 0 410n 0 410.1n {vdd})
Vh1 h1_a 0 pwl(0 0 410n 0 410.1n {vdd})
Vh0 h0_a 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 410n 0 410.1n {vdd})
Vr1 r1_a 0 0
Vr0 r0_a 0 0

.tran 2p 820n 0 20p
.save v(an) v(dout) v(rel) v(clk_a) i(v.xspad.vav)
.control
set num_threads=1
run
write holdoff.raw
.endc
.end
