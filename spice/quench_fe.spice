* quench_fe: the ophis-quench active quenching front end, top level.
* Hand-written; the leaves are xschem schematics (xschem/CELL.sch), netlisted
* by the Makefile. Ports follow the architecture ("Blocks and ports").
*   ANODE  SPAD anode pad           VDD   1.8 V rail (1.62-1.98 V)
*   VQ     quench supply (4.75-5.25 V)  VSS  ground of sense and latch
*   VSSQ   ground pad of the 5 V drivers (sources and decap returns only)
*   DOUT   detection output (to TDC, counter and timer)
*   REL RCH FORCE  from the hold-off timer
* The 5 V leaves have their nfet bodies on their own port VSUB, tied here to
* VSS: there is one p-substrate, so VSSQ carries no substrate tap (second
* review, case 4) and ground bounce on VSSQ stays off the sense ground.
* Wire loads are estimates for a compact floorplan (sense and switches
* beside the pad, drivers next to them): about 0.2 fF/um of metal 1-2
* routing, to VSS; they go away once the top is drawn and extracted.
.subckt quench_fe ANODE VDD VQ VSS VSSQ DOUT REL RCH FORCE
xsense ANODE SENSE DETB VDD VSS VQ sense
xlatch DETB REL FORCE RCH QIN QINB RIN RINB DOUT VDD VSS DONELB REAVLB latch
* level shifters: q carries the quench request, r the reset request. lshift
* comes up OUT low, OUTB high while VDD is absent (its pull-down MX), so xlsq
* is connected swapped (IN = QINB, INB = QIN, OUT = QHB, OUTB = QH): with VQ
* alone QH is high and QSW holds the anode at VQ, RH is low and RSW is off
xlsq QINB QIN QHB QH VDD VQ VSSQ VSS lshift
xlsr RIN RINB RH RHB VDD VQ VSSQ VSS lshift
* qdrive and rdrive take the active-high requests QH and RH (xlsq's OUTB and
* xlsr's OUT, each the fast edge on the request); each first gate also takes the other
* switch's gate. QHB is left unloaded; RHB (xlsr's OUTB, high whenever no
* reset is asked) holds rdrive's GR low (its MNGK). rdrive's anode detector
* ends RSW's conduction once the anode is reset and reports an avalanche
* that restarts the anode in RESET or its tail: REAV to qdrive's first gate
* (the quench), DONELB and REAVLB, shifted down on VDD, to the latch.
xqd QH GR GQ ANODE VQ VSSQ VSS REAV qdrive
xrd RH GQ GR ANODE VQ VSSQ VSS REAV DONELB REAVLB VDD RHB rdrive
xdc VQ VDD VSS VSSQ decap
* estimated wire loads
* ANODE: pad to sense, QSW and RSW drains, ~150 um of wide metal
cw_anode ANODE VSS 30f
* SENSE and DETB: short, inside sense and to the latch (~20 um)
cw_sense SENSE VSS 2f
cw_detb DETB VSS 4f
* latch to level shifters (~50 um each)
cw_qin QIN VSS 10f
cw_qinb QINB VSS 10f
cw_rin RIN VSS 10f
cw_rinb RINB VSS 10f
* level shifters to the drivers' first gates (~30 um)
cw_qh QH VSS 6f
cw_rh RH VSS 6f
* RHB: the release shifter beside RH, then across rdrive to MNGK (~50 um)
cw_rhb RHB VSS 10f
* switch gates: along the multi-finger switches and across to the other
* driver's first gate (~100 um)
cw_gq GQ VSS 20f
cw_gr GR VSS 20f
* rdrive to qdrive's first gate (~50 um), rdrive to the latch (~100 um each)
cw_reav REAV VSS 10f
cw_donelb DONELB VSS 20f
cw_reavlb REAVLB VSS 20f
.ends quench_fe
