* test case
.param cj=1p rs=2k vbd=20 ilatch=100u
