rc step: a known answer for the raw reader (tau = 1 ns, step at 1 ns)
* written by the project for tests/test_raw.py
.option num_threads=1
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.tran 1p 6n 0 5p
.control
run
write rc_step.raw v(in) v(out) i(v1)
set filetype=ascii
write rc_step_ascii.raw v(in) v(out)
.endc
.end
