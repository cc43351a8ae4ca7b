* quench_fe, extracted by Magic (a small case written for the tests of layout/top_netlist.py)
.subckt quench_fe ANODE VDD VQ VSS VSSQ DOUT REL RCH FORCE
X0 vqd VSSQ vqd vqd sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=3k ps=10 w=10 l=2
X1 vqd VSSQ vqd vqd sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=0 ps=0 w=10 l=2
X2 ANODE gq VQ VQ sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=5 as=2 ps=6 w=8 l=0.5
X3 VQ gq ANODE VQ sky130_fd_pr__pfet_g5v0d10v5 ad=4 pd=8 as=3 ps=7 w=8 l=0.5
X4 VSSQ gr ANODE VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=2 as=1 ps=2 w=6 l=0.5
X5 vddd VSS sky130_fd_pr__cap_mim_m3_1 l=26 w=26
X6 ANODE VDD sense sense sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X7 sense VDD ANODE sense sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.4
C0 ANODE VSS 2e-15
.ends
