# test case of docs/datasheet.py (written for the tests)
include = "signoff/quench.limits.toml"

[library]
cells = ["quench_fe"]
layout = "build/layout/{cell}.mag"
parasitics = "c"

[[spec]]
name = "modes_power_up_vq_first"
figure = "modes.case0_ok"
min = 1
about = "VQ alone first"
