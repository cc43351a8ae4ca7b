* the cells of a run, cut down for the tests: MN as the specification names it
X11 x SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=6.7 l=0.15
