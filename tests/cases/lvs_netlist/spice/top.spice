* a small top: two inverters with a wire load between them
.subckt top A Y VDD VSS
x1 A M VDD VSS inv
x2 M Y VDD VSS inv
cw_m M VSS 5f
.ends top
