* one gate on two PMOS fingers in a well on vdd and one NMOS finger on vss
.subckt flat
X0 out g vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
X1 vdd g out vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
X2 out g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.45u
C0 g vdd 5f
C1 g vss 3f
.ends
