jitter: the anode drive of the jitter bench, as its run deck gives it
VA AS 0 dc 0 ac 1
VP AP AS pwl(0 0 5n 0 5.05n 4)
RS AP ANODE 2k
CA ANODE 0 1.25p
.end
