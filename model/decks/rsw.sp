model rsw: RSW's I-V at full gate drive (DC), a copy of the top's reset switch
* Written into the run folder by model/bench.py, which fills in the @...@
* fields: the corner's header, VQ, and @RSW@, the RSW device line of the
* corner's netlist (XRSW in the drawn top's extraction, layout/top_netlist.py;
* XMRSW in rdrive's schematic) on its own nodes. Gate at VQ (GR high:
* rdrive's output inverter is on VQ), source and body at 0, drain (the
* anode) swept 0 -> 1 V: the held avalanche's operating point is where this
* current meets (V_EX - V) / R_s (model/fit.py, held_point), in the window
* the anode has not left by the release (rdrive's detector trips near 1 V).
.include @HEADER@
.option num_threads=1
@RSW@
Vrd rd 0 0
Vrg rg 0 @VQ@
.control
set num_threads=1
dc Vrd 0 1 0.005
write rsw.raw v(rd) i(vrd)
.endc
.end
