* no MOS at all
.subckt flat
C0 g vss 1.5f
.ends
