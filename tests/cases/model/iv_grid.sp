iv_grid: a nested DC sweep of a known switch law, for the I-V table's axes
* A B-source stands in for QSW (source and body on VQ = 5 V, drain qd,
* gate qg): I = V_SD x V_SG^2 / 10 kOhm/V^2, unequal in its two
* arguments, so a swapped axis or a swapped sign shows. Swept as the model
* bench sweeps QSW's copy (drain inner, gate outer).
Vqs qs 0 5
Vqd qd 0 0
Vqg qg 0 0
Bsw qs qd I = max(V(qs, qd), 0) * V(qs, qg) * V(qs, qg) / 10k
.control
dc Vqd 0 5 0.5 Vqg 0 5 1
write iv_grid.raw v(qd) v(qg) i(vqd)
.endc
.end
