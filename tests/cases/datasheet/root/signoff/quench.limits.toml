# test case of docs/datasheet.py (written for the tests; not the project's table)
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vq = 5.0}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20
params = {vq = 4.75}

[[spec]]
name = "function"
figure = "event.ok"
min = 1
about = "the same at every corner"

[[spec]]
name = "quench_time"
figure = "event.quench_ns"
max = 4.0
unit = "ns"
about = "avalanche onset to anode within 0.3 V of vq"

[[spec]]
name = "energy"
figure = "event.energy_pj"
max = 100
unit = "pJ"
corners = ["tt"]

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "self-checking bench"
