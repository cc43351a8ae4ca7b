* test case
.param vdd=1.8 vq=5.0
.param vbd=20 vex=4
