* a garbled extraction: two devices named XQSW
.subckt quench_fe ANODE VDD VQ VSS VSSQ DOUT REL RCH FORCE
XQSW ANODE gq VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 m=8 mult=8
XQSW ANODE gq VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 m=8 mult=8
.ends quench_fe
