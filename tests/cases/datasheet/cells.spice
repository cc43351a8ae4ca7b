* the cells of a run, cut down for the tests: the product's MN
X11 x SENSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.7 l=0.15
