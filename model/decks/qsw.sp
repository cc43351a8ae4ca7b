model qsw: QSW's I-V (DC), a copy of the top's quench switch
* Written into the run folder by model/bench.py, which fills in the @...@
* fields: the corner's header, VQ, and @QSW@, the QSW device line of the
* corner's netlist (XQSW in the drawn top's extraction, layout/top_netlist.py:
* fingers merged, its own parameters; XMQSW in qdrive's schematic) on its own
* nodes, so that its gate can be swept. Source and body on VQ; drain (the anode) swept 0 -> VQ, gate
* 0 -> VQ in 0.25 V steps; the drain current into the anode (qsw.raw).
.include @HEADER@
.option num_threads=1
@QSW@
Vqs qs 0 @VQ@
Vqd qd 0 0
Vqg qg 0 0
.control
set num_threads=1
dc Vqd 0 @VQ@ 0.05 Vqg 0 @VQ@ 0.25
write qsw.raw v(qd) v(qg) i(vqd)
.endc
.end
