test case of benches/modes_post.py (modes_vq_slow): a run's deck with no
* xdut instance, which the stress figure cannot read
.param vdd=1.8
.param vq=5.0
.subckt top A VQ VSS G1 G2
XM1 A G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends
xother anode vqp 0 g1 g2 top
.end
