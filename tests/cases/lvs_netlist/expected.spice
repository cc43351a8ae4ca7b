* top: LVS netlist written by layout/lvs_netlist.py
* (leaves without ideal capacitors, top without cw_* wire loads)
** a small leaf: an inverter with an ideal load capacitor
.subckt inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XC1 Y VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
.ends
* a small top: two inverters with a wire load between them
.subckt top A Y VDD VSS
x1 A M VDD VSS inv
x2 M Y VDD VSS inv
.ends top
