* a device that arrives merged already
.subckt flat
X0 a g b vss sg13_hv_nmos ad=0.75p pd=4u as=0.75p ps=4u w=4u l=0.45u M=3
.ends
