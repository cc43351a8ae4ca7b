event: test case of benches/vex/table.py (written for the tests)
.param vdd=1.8
.param vq=5.0
.param vex=1.0
.include cells.spice
.param vbd=20 vex=4
Vcath cath_s 0 {vbd + vex}
.end
.param vdd=1.8
.param vq=5.0
.param vex=1.0
