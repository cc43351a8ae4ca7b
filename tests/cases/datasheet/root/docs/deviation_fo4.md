# The quench driver's taper against the specification's fan-out four (test case)

A case for the datasheet generator's test, written for it: two rows of
the product against a copy.

| figure (ns) | product (taper ~2.5) | copy (fan-out four) |
|---|---|---|
| IN rising -> GQ falling | 0.111 | 0.222 |
| IN falling -> GQ rising | 0.333 | 0.444 |
