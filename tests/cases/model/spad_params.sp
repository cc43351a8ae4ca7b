* a SPAD-like subcircuit with known .param defaults, and another after it
.subckt other A B
.param cj=9p
.ends other
.subckt spad CATH AN PH
.param cj=1p rs=2k vbd=20 ilatch=100u tst=20p
Cj CATH AN {cj}
.ends spad
