* est_cell, extracted by Magic
.subckt est_cell A B VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 G VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cw0 A G 1.5e-16
Cw1 B VSS 3.2e-16
.ends est_cell
