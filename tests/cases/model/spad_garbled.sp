* a SPAD subcircuit whose .param holds an expression where a number is due
.subckt spad CATH AN PH
.param cj=1p rs=two_k vbd=20
.ends spad
