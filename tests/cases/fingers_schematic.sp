* schematic of the three-finger case: two devices on a g b, a shifter subcircuit below
.subckt flat a g b vss
xone a g b vss sg13_hv_nmos w=8u l=0.45u ng=2 as=0 ad=0 ps=0 pd=0 $ two fingers
xtwo b g a vss sg13_hv_nmos w=4u l=0.45u ng=1 $ one finger, drain and source turned
xcap g vss cap_cmim w=5u l=5u
xinner g b vss flat_inner
.subckt flat_inner in out vss
xdeep out in mid vss sg13_hv_pmos w=6u
+ l=0.5u ng=3
.ends flat_inner
.ends flat
