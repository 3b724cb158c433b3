* Stand-in cell of the crossings tests
.subckt stage1 a b
r1 a b 1k
.ends
