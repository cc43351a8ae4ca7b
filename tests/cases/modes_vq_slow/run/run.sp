test case of benches/modes_post.py (modes_vq_slow): a run's deck, reduced
* to what the post script reads: the supplies and one xdut instance of a
* top with two 5 V devices and one 1.8 V device (not judged); no raw file
.param vdd=1.8
.param vq=5.0
.subckt top A VQ VSS G1 G2
XM1 A G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad='0.29' as={0.29}
XM2 A G2 VQ VQ sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
XM3 A G1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
xdut anode vqp 0 g1 g2 top
.end
