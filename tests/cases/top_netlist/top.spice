* a top with sense's instance (a case written for the tests of layout/top_netlist.py)
.subckt quench_fe ANODE VDD VQ VSS VSSQ DOUT REL RCH FORCE
xsense ANODE SENSE DETB VDD VSS VQ sense
cw_sense SENSE VSS 2f
.ends quench_fe
