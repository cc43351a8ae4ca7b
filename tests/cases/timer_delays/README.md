Inputs of tests/test_timer_delays.py (flow/timer_delays.py), written for the
tests: latency tables in tb/timer_delay_tb.sv's output format, and an SDF
excerpt in OpenSTA's format with two flops.
- rtl.txt: three phases; REL and RCH latencies 2504 to 7499 ps.
- gl.txt: the same phases; REL 3600 to 8700 ps, RCH 3000 to 8200 ps (at each phase REL is the later).
- gl_swapped.txt: gl.txt with REL and RCH swapped.
- no_count.txt: gl.txt without its "phases = N" line.
- short_count.txt: gl.txt with "phases = 4".
- other_phases.txt: gl.txt with one phase moved.
- dup_phase.txt: a phase twice.
- flops.sdf: det_f's rising-D setup 0.05 ns, hold 0.10 ns (its falling-D
  checks 0.30 and 0.40, and another flop's 0.7 and 0.8, must not be read).
- flops_negative.sdf: the same with a rising-D setup of -0.12 ns.
- no_det_f.sdf: no det_f instance.
