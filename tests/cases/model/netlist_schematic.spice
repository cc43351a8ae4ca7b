* a schematic top: the switches XMQSW and XMRSW inside qdrive and rdrive,
* their parameters as xschem writes them (quoted expressions, a continuation)
.subckt qdrive IN GR GQ ANODE VQ VSS VSUB REAV
XMQSW ANODE GQ VQ VQ sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
.ends
.subckt rdrive IN GQ GR ANODE VQ VSS VSUB REAV DONELB REAVLB VDD RHB
XMRSW ANODE GR VSS VSUB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=24 nf=4 mult=1 m=1
.ends
.subckt quench_fe ANODE VDD VQ VSS VSSQ DOUT REL RCH FORCE
xqd QH GR GQ ANODE VQ VSSQ VSS REAV qdrive
xrd RH GQ GR ANODE VQ VSSQ VSS REAV DONELB REAVLB VDD RHB rdrive
.ends quench_fe
