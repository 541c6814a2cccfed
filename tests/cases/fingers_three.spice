* three fingers of one device, one with drain and source swapped, unequal end strips
.subckt flat
X0 a g b vss sg13_hv_nmos ad=2.0p pd=6u as=0.75p ps=4u w=4u l=0.45u
X1 b g a vss sg13_hv_nmos ad=0.9p pd=5u as=0.6p ps=3u w=4u l=0.45u
X2 a g b vss sg13_hv_nmos ad=0.75p pd=4u as=1.34p ps=8u w=4u l=0.45u
X3 vss vss vss vss sg13_hv_nmos ad=0.85p pd=5.68u as=8.51828n ps=0.03962 w=2.5u l=1.8u
C0 g vss 1.5f
.ends
