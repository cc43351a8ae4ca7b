* an extracted top with the switch named XQSW (a continuation line) and XRSW
.subckt quench_fe ANODE VDD VQ VSS VSSQ DOUT REL RCH FORCE
XRSW VSSQ gr ANODE VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.305 pd=9.435 as=0.87 ps=6.29 w=6 l=0.5 m=4 mult=4
XQSW ANODE gq VQ VQ sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.29
+ as=1.45 ps=10.3625 w=8 l=0.5 m=8 mult=8
C1 ANODE VSS 10f
.ends quench_fe
