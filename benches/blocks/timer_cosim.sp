quench_timer inside ngspice: d_cosim with Icarus (ivlng), logic only
* Proves the d_cosim link: DOUT-to-REL = 5h +- 2.5 ns for hold-off codes 1
* and 8 at five det phases; reset codes 0 and 3 give 1 and 4 cycles of REL.
* Run:  make rtl && cd benches/blocks && ngspice -b timer_cosim.sp
* (the .vvp path below is relative to the run folder; a deck run by
* signoff names it "$ROOT/build/rtl/quench_timer.vvp" instead).
*
* d_cosim node order (Icarus shim): [inputs] [outputs] in the module's
* port order; a vector port takes consecutive nodes, its LEFT (MSB,
* holdoff[3]) bit first. Ports: clk rst_n gate holdoff[3:0] reset[1:0] det
* | rel rch force.

.param vdd=1.8
.option num_threads=1
.temp 27

* ---- analog sources (100 ps edges) ----
Vdd vdd 0 {vdd}
* 200 MHz clock: rising 50 % points at 5 ns x k, falling at 5 ns x k + 2.5
Vclk clk_a 0 PULSE(0 {vdd} 4.95n 100p 100p 2.4n 5n)
* rst_n rises at 12.2 ns; gate rises at 17.3 ns (captured at 20 ns)
Vrst rstn_a 0 PWL(0 0 12.2n 0 12.3n {vdd})
Vgate gate_a 0 PWL(0 0 17.3n 0 17.4n {vdd})
* hold-off code 1 (0001) until 230 ns, then 8 (1000)
Vh3 h3_a 0 PWL(0 0 230n 0 230.1n {vdd})
Vh2 h2_a 0 0
Vh1 h1_a 0 0
Vh0 h0_a 0 PWL(0 {vdd} 230n {vdd} 230.1n 0)
* reset code 0 (00) until 230 ns, then 3 (11)
Vr1 r1_a 0 PWL(0 0 230n 0 230.1n {vdd})
Vr0 r0_a 0 PWL(0 0 230n 0 230.1n {vdd})
* det (DOUT): 50 % points at phase p after a rising clock edge,
* p = 0.1, 1.25, 2.4 (0.1 ns before a falling edge), 2.6 (0.1 after), 3.75 ns.
* code 1: 10 ns pulses at 40.1 81.25 122.4 162.6 203.75 ns
* code 8: 45 ns pulses at 250.1 321.25 392.4 462.6 533.75 ns
Vdet det_a 0 PWL(0 0
+ 40.05n 0  40.15n {vdd}  50.05n {vdd}  50.15n 0
+ 81.2n 0   81.3n {vdd}   91.2n {vdd}   91.3n 0
+ 122.35n 0 122.45n {vdd} 132.35n {vdd} 132.45n 0
+ 162.55n 0 162.65n {vdd} 172.55n {vdd} 172.65n 0
+ 203.7n 0  203.8n {vdd}  213.7n {vdd}  213.8n 0
+ 250.05n 0 250.15n {vdd} 295.05n {vdd} 295.15n 0
+ 321.2n 0  321.3n {vdd}  366.2n {vdd}  366.3n 0
+ 392.35n 0 392.45n {vdd} 437.35n {vdd} 437.45n 0
+ 462.55n 0 462.65n {vdd} 507.55n {vdd} 507.65n 0
+ 533.7n 0  533.8n {vdd}  578.7n {vdd}  578.8n 0)
* the timer's DOUT input load
Cdet det_a 0 20f

* ---- analog to digital: threshold VDD/2, 10 ps (defaults are 1 ns) ----
.model a2d adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
Aclk   [clk_a]  [clk]   a2d
Arst   [rstn_a] [rstn]  a2d
Agate  [gate_a] [gate]  a2d
Ah     [h3_a h2_a h1_a h0_a] [h3 h2 h1 h0] a2d
Ar     [r1_a r0_a] [r1 r0] a2d
Adet   [det_a]  [det]   a2d

* ---- the timer: Icarus through d_cosim ----
* delay = output delay after the Verilog event (d_cosim default 1 ns);
* 10 ps shows the logic's own timing.
.model timer d_cosim simulation="ivlng"
+ sim_args=["../../build/rtl/quench_timer.vvp"] delay=10p
Atimer [clk rstn gate h3 h2 h1 h0 r1 r0 det] [rel rch force] timer

* ---- digital to analog: 100 ps edges, 1 kOhm into 20 fF ----
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef=0.9
+ t_rise=100p t_fall=100p
Aout [rel rch force] [rel_d rch_d force_d] d2a
Rrel rel_d rel_a 1k
Crel rel_a 0 20f
Rrch rch_d rch_a 1k
Crch rch_a 0 20f
Rfrc force_d force_a 1k
Cfrc force_a 0 20f

.control
set num_threads=1
save v(det_a) v(rel_a) v(rch_a) v(force_a) v(clk_a)
tran 10p 600n
* measures (in .control so results are vectors): det 50 % to REL 50 %
meas tran c1p010 trig v(det_a) val=0.9 rise=1 td=39n  targ v(rel_a) val=0.9 rise=1 td=39n
meas tran c1p125 trig v(det_a) val=0.9 rise=1 td=80n  targ v(rel_a) val=0.9 rise=1 td=80n
meas tran c1p240 trig v(det_a) val=0.9 rise=1 td=121n targ v(rel_a) val=0.9 rise=1 td=121n
meas tran c1p260 trig v(det_a) val=0.9 rise=1 td=161n targ v(rel_a) val=0.9 rise=1 td=161n
meas tran c1p375 trig v(det_a) val=0.9 rise=1 td=202n targ v(rel_a) val=0.9 rise=1 td=202n
meas tran c8p010 trig v(det_a) val=0.9 rise=1 td=249n targ v(rel_a) val=0.9 rise=1 td=249n
meas tran c8p125 trig v(det_a) val=0.9 rise=1 td=320n targ v(rel_a) val=0.9 rise=1 td=320n
meas tran c8p240 trig v(det_a) val=0.9 rise=1 td=391n targ v(rel_a) val=0.9 rise=1 td=391n
meas tran c8p260 trig v(det_a) val=0.9 rise=1 td=461n targ v(rel_a) val=0.9 rise=1 td=461n
meas tran c8p375 trig v(det_a) val=0.9 rise=1 td=532n targ v(rel_a) val=0.9 rise=1 td=532n
* REL high time = RESET length: reset code 0 -> 5 ns, code 3 -> 20 ns
meas tran rst0w trig v(rel_a) val=0.9 rise=1 td=39n  targ v(rel_a) val=0.9 fall=1 td=39n
meas tran rst3w trig v(rel_a) val=0.9 rise=1 td=249n targ v(rel_a) val=0.9 fall=1 td=249n
* gate: FORCE falls and RCH rises at the 20 ns edge; RCH and REL fall at 25 ns
meas tran force_fall when v(force_a)=0.9 fall=1 td=13n
meas tran rch_rise when v(rch_a)=0.9 rise=1 td=13n
meas tran rel_arm when v(rel_a)=0.9 fall=1 td=13n
* output path (d_cosim delay + dac_bridge + RC) from the 25 ns clock edge
let out_ns = 1e9 * rel_arm - 25
let d1 = 1e9 * vector(5)
let d8 = 1e9 * vector(5)
let d1[0] = 1e9 * c1p010
let d1[1] = 1e9 * c1p125
let d1[2] = 1e9 * c1p240
let d1[3] = 1e9 * c1p260
let d1[4] = 1e9 * c1p375
let d8[0] = 1e9 * c8p010
let d8[1] = 1e9 * c8p125
let d8[2] = 1e9 * c8p240
let d8[3] = 1e9 * c8p260
let d8[4] = 1e9 * c8p375
* logic's own DOUT-to-REL: measured minus the output path
let c1_min_ns = vecmin(d1) - out_ns
let c1_max_ns = vecmax(d1) - out_ns
let c8_min_ns = vecmin(d8) - out_ns
let c8_max_ns = vecmax(d8) - out_ns
let rst0_ns = 1e9 * rst0w
let rst3_ns = 1e9 * rst3w
let force_fall_ns = 1e9 * force_fall
let rch_rise_ns = 1e9 * rch_rise
let ok = (c1_min_ns ge 2.5) & (c1_max_ns le 7.5) & (c8_min_ns ge 37.5) & (c8_max_ns le 42.5) & (abs(rst0_ns - 5) lt 0.01) & (abs(rst3_ns - 20) lt 0.01) & (abs(force_fall_ns - 20 - out_ns) lt 0.01) & (abs(rch_rise_ns - 20 - out_ns) lt 0.01)
echo "det phases after a rising edge: 0.1 1.25 2.4 2.6 3.75 ns"
echo "code1 det-to-rel ns: $&d1"
echo "code8 det-to-rel ns: $&d8"
echo "out_path_ns = $&out_ns"
echo "c1_min_ns = $&c1_min_ns"
echo "c1_max_ns = $&c1_max_ns"
echo "c8_min_ns = $&c8_min_ns"
echo "c8_max_ns = $&c8_max_ns"
echo "rst0_ns = $&rst0_ns"
echo "rst3_ns = $&rst3_ns"
echo "force_fall_ns = $&force_fall_ns"
echo "rch_rise_ns = $&rch_rise_ns"
echo "ok = $&ok"
.endc
.end
