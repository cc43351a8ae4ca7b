Design review record: second review of the plan
===============================================

Cases found by reading the plan and the specification, each checked against
the plan as it stood. All five held. The test or run that covers each, and
its latest result, stand in the project's review table (cases R1-R5).

R1. Glitches on REL, RCH and FORCE
----------------------------------
The plan decoded REL from the hold-off counter with no output register. A
counter passing through its end value for a moment would pulse REL, clear the
latch and, with the anode still high, set it again: two DOUTs for one
photon, or a false DOUT at a gate change. An RTL simulation without gate
delays cannot show it.

R2. One-shot recovery of the reset switch
-----------------------------------------
The plan bounded RSW's on-time with a plain RC one-shot. At hold-off code 1
and reset code 3 the RC has only 5 ns to discharge between RESETs, so photons
in successive RESETs ratchet it past its trip point; RSW then never turns on
and the pixel counts falsely every 25 ns. The one-shot must recover fully
within the shortest low time of RCH at every corner.

R3. The drawn top level
-----------------------
The plan gave layout and analog configurations to the leaf cells only, and
every bench used the hand-written top. A wiring error in the drawn top
(QIN and QINB swapped, say) and the real loads on ANODE, GQ and GR between
cells would pass every row. The top assembly must be drawn, checked for DRC
and LVS, and its extracted netlist must carry the extracted rows.

R4. VSS and VSSQ through the substrate
--------------------------------------
The 5 V leaves had one ground port for nfet sources and bodies, wired to
VSSQ at the top while sense and latch used VSS. On one p-substrate the taps
join the two grounds: the layout would not match the netlist, and driver
ground bounce would reach the sense ground while simulation showed them
apart. The 5 V leaves need a separate body port tied to VSS.

R5. Count loss with arrivals in RESET
-------------------------------------
The planned model treated RESET as dead time, but the circuit counts a photon
that lands in RESET once RSW lets go. At hold-off code 1, reset code 3 and
20 million arrivals per second, the formula reads about 20 % low. An arrival
in RESET must count as one detection at RESET's end, in the formula and in
the Monte Carlo.
