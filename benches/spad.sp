* SPAD bench model (bench only; never part of the IP).
* After "Design of a High Voltage Active Quenching Circuit in 0.15 um CMOS",
* section 2.2: junction capacitance across the diode, and an avalanche branch
* of series resistance R_s behind the breakdown voltage V_BD that conducts
* while a state switch holds. The switch is set by a photon pulse only while
* the diode is biased above breakdown, and holds while the branch current
* exceeds the latching current; below it the avalanche dies.
*   CATH  cathode (external bias V_BD + V_EX)
*   AN    anode (to the chip's ANODE pad through the bond wire)
*   PH    photon pulse, 0 / 1 V (0.5 ns, 50 ps edges, from the bench)
*   IAV   avalanche-current probe: the branch current flows through Vav
.subckt spad CATH AN PH
.param cj=1p rs=2k vbd=20 ilatch=100u tst=20p
Cj CATH AN {cj}
* avalanche branch: I = st * (V_CA - V_BD) / R_s above breakdown
Bav CATH nav I = min(max(V(st), 0), 1) * max(V(CATH, AN) - {vbd}, 0) / {rs}
Vav nav AN 0
* state node: relaxes within tst towards 1 while set or held, else towards 0.
* Set: a photon pulse while above breakdown; held: the branch current above
* I_latch. Each condition is a smooth step (a tanh over 50 mV of the photon
* pulse, 20 mV of bias, 10 % of I_latch), joined by a smooth OR: with hard
* conditions the transient's time step collapsed at photon onsets once the
* front end's decap was MOS capacitors (at the crossings as well).
.func on(x, w) {0.5 * (1 + tanh(x / w))}
Cst st 0 1p
Rst st 0 1g
Bst 0 st I = ( on(V(PH) - 0.5, 0.05) * on(V(CATH, AN) - {vbd}, 0.02)
+ + on(V(st) - 0.5, 0.05) * on((V(CATH, AN) - {vbd}) / {rs} - {ilatch}, 0.1 * {ilatch})
+ - on(V(PH) - 0.5, 0.05) * on(V(CATH, AN) - {vbd}, 0.02)
+   * on(V(st) - 0.5, 0.05) * on((V(CATH, AN) - {vbd}) / {rs} - {ilatch}, 0.1 * {ilatch})
+ - V(st) ) * 1p / {tst}
.ends spad
