** a leaf as xschem writes it: two devices, one ideal estimate capacitor on
** two ports (its value an expression, with a continuation line), one kit
** capacitor (an X instance, which stays)
.subckt est_cell A B VSS
XM1 A G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XC1 G VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
CJ A B '10e-12*kp*0.5 + 4e-6*1e-10*kf'
+ m=1
CW B VSS 2f
.ends
