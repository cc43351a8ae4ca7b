jitter: detection jitter of sense + latch, an estimate from .noise
* An ESTIMATE from .noise (ngspice devices are silent in transient).
* What it runs: the sense cell loaded by the latch (REL high, so the latch is held
* and the quench switch RSW of the front end is not in this deck at all). The
* anode is biased through the SPAD's series resistance (2 kOhm, its thermal noise
* included) with 1.25 pF (SPAD + pad) on the node.
*   1. DC sweep of the anode source: the bias where X sits at VDD/2 (the
*      decision point; at the armed point itself, anode 0 V, the chain has no gain).
*   2. .noise at that bias: output noise at X (the threshold inverter's output,
*      inside sense; the buffers after it add little), integrated 1 MHz to 100 GHz
*      (slower noise is a threshold wander, not jitter).
*   3. transient, the passive rise (4 V excess bias through 2 kOhm): slope of X
*      where it crosses VDD/2.
*   rms_ps = output noise rms at X / slope of X. Also printed: vnoise_out_mv, slew_v_per_ns.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/sense.spice
.include ../build/xschem/latch.spice
.param vdd=1.8 vq=5.0
.option num_threads=1

VREFD REFD 0 {vdd}
RREFD REFD 0 1meg
VREFQ REFQ 0 {vq}
RREFQ REFQ 0 1meg

VDD VDD 0 {vdd}
* anode source: VA (DC) for the sweep and .noise; for the transient VP steps 4 V (V_EX)
* through the 2 kOhm into 1.25 pF: the passive rise, 1.6 V/ns at onset
VA AS 0 dc 0 ac 1
VP AP AS pwl(0 0 5n 0 5.05n 4)
RS AP ANODE 2k
CA ANODE 0 1.25p

VREL RELS 0 {vdd}
RREL RELS REL 1k
VFORCE FORCES 0 0
RFORCE FORCES FORCE 1k
VRCH RCHS 0 0
RRCH RCHS RCH 1k

* the deep n-well's tie (review G3) on the quench supply, as in quench_fe
VQ VQ 0 {vq}
XS ANODE SENSE DETB VDD 0 VQ sense
* the reset driver's reset-done and re-avalanche inputs at their idle level
* (VDD: the anode not reset in a RESET, no re-avalanche), as when armed
XL DETB REL FORCE RCH QIN QINB RIN RINB DOUT VDD 0 VDD VDD latch
CQIN QIN 0 20f
CQINB QINB 0 20f
CRIN RIN 0 20f
CRINB RINB 0 20f
CDOUT DOUT 0 20f

.control
set num_threads=1
op
let hvv = v(refd)/2
let vqv = v(refq)
set hv = "$&hvv"
set vq = "$&vqv"

* 1. bias at the decision point: X (the threshold inverter's output, inside sense)
*    at VDD/2; a coarse then a fine sweep
dc VA 0 1.5 0.001
meas dc vb1 find v(ap) when v(xs.x)=$hv fall=1
let lo = vb1 - 0.005
let hi = vb1 + 0.005
set lo = "$&lo"
set hi = "$&hi"
dc VA $lo $hi 0.00002
meas dc vbias find v(ap) when v(xs.x)=$hv fall=1
set vb = "$&vbias"
echo "vbias_v = $&vbias"

* 2. noise at that bias, output at X
alter VA dc = $vb
op
let vx_op = v(xs.x)
echo "vx_op_v = $&vx_op"
noise v(xs.x) VA dec 20 1e6 1e11
let vn = onoise_total
set vnv = "$&vn"
let vnoise_out_mv = vn*1e3
echo "vnoise_out_mv = $&vnoise_out_mv"

* 3. slope of X at the crossing, passive rise
alter VA dc = 0
tran 2p 12n
let x6v = $hv*1.2
let x4v = $hv*0.8
set x6 = "$&x6v"
set x4 = "$&x4v"
meas tran t6 when v(xs.x)=$x6 fall=1 from=5n
meas tran t4 when v(xs.x)=$x4 fall=1 from=5n
* slope over the middle fifth of the swing, about VDD/2
let sl = (x6v - x4v)/(t4 - t6)
let slew_v_per_ns = sl*1e-9
let rms_ps = $vnv/sl*1e12
echo "slew_v_per_ns = $&slew_v_per_ns"
echo "rms_ps = $&rms_ps"
.endc
.end
