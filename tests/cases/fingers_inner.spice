* six fingers of the inner PMOS on nets that the extraction named itself
.subckt flat
X0 n1 g n2 vss sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
X1 n2 g n1 vss sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
X2 n1 g n2 vss sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
X3 n1 g n2 vss sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
X4 n2 g n1 vss sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
X5 n1 g n2 vss sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
.ends
