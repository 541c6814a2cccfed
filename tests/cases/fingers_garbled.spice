* a finger without its drain area
.subckt flat
X0 a g b vss sg13_hv_nmos pd=6u as=0.75p ps=4u w=4u l=0.45u
.ends
