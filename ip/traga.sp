* Traga top level

.include traga_input.sp
.include traga_array.sp
.include traga_bias.sp
.include traga_driver.sp

.subckt traga rfin_p rfin_n outp outn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute vdd vdig vss

xinput rfin_p rfin_n gp gn vcm vss traga_input

xarray gp gn outp outn iref vprot vcm
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14
+ selh0 selh1 selh2 selh3 selh4 selh5 selh6 selh7 selh8 selh9 selh10 selh11 selh12 selh13 selh14
+ selhb0 selhb1 selhb2 selhb3 selhb4 selhb5 selhb6 selhb7 selhb8 selhb9 selhb10 selhb11 selhb12 selhb13 selhb14
+ vss traga_array

xbias vdd vss rngh rnghb muteh muteb iref vcas vprot vcm traga_bias

xdriver vdd vdig vss vcas
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14
+ selh0 selh1 selh2 selh3 selh4 selh5 selh6 selh7 selh8 selh9 selh10 selh11 selh12 selh13 selh14
+ selhb0 selhb1 selhb2 selhb3 selhb4 selhb5 selhb6 selhb7 selhb8 selhb9 selhb10 selhb11 selhb12 selhb13 selhb14
+ rngh rnghb muteh muteb traga_driver

* wiring between the blocks, estimated until the core is placed as one macro
* The driver sits beside the array's control edge in cell order, so each selh, selhb and
* cg run is about 100 um of 0.5 um Metal3 (12 aF/um2 and 31 aF/um of edge to the
* substrate, 7 fF) with its vias and neighbours, 10 fF. The input sits above the array's
* gate buses, about 100 um of 2 um Metal5 from its pins, also 10 fF.
xwgp gp vss cparasitic c=10f
xwgn gn vss cparasitic c=10f
xwselh0 selh0 vss cparasitic c=10f
xwselhb0 selhb0 vss cparasitic c=10f
xwcg0 cg0 vss cparasitic c=10f
xwselh1 selh1 vss cparasitic c=10f
xwselhb1 selhb1 vss cparasitic c=10f
xwcg1 cg1 vss cparasitic c=10f
xwselh2 selh2 vss cparasitic c=10f
xwselhb2 selhb2 vss cparasitic c=10f
xwcg2 cg2 vss cparasitic c=10f
xwselh3 selh3 vss cparasitic c=10f
xwselhb3 selhb3 vss cparasitic c=10f
xwcg3 cg3 vss cparasitic c=10f
xwselh4 selh4 vss cparasitic c=10f
xwselhb4 selhb4 vss cparasitic c=10f
xwcg4 cg4 vss cparasitic c=10f
xwselh5 selh5 vss cparasitic c=10f
xwselhb5 selhb5 vss cparasitic c=10f
xwcg5 cg5 vss cparasitic c=10f
xwselh6 selh6 vss cparasitic c=10f
xwselhb6 selhb6 vss cparasitic c=10f
xwcg6 cg6 vss cparasitic c=10f
xwselh7 selh7 vss cparasitic c=10f
xwselhb7 selhb7 vss cparasitic c=10f
xwcg7 cg7 vss cparasitic c=10f
xwselh8 selh8 vss cparasitic c=10f
xwselhb8 selhb8 vss cparasitic c=10f
xwcg8 cg8 vss cparasitic c=10f
xwselh9 selh9 vss cparasitic c=10f
xwselhb9 selhb9 vss cparasitic c=10f
xwcg9 cg9 vss cparasitic c=10f
xwselh10 selh10 vss cparasitic c=10f
xwselhb10 selhb10 vss cparasitic c=10f
xwcg10 cg10 vss cparasitic c=10f
xwselh11 selh11 vss cparasitic c=10f
xwselhb11 selhb11 vss cparasitic c=10f
xwcg11 cg11 vss cparasitic c=10f
xwselh12 selh12 vss cparasitic c=10f
xwselhb12 selhb12 vss cparasitic c=10f
xwcg12 cg12 vss cparasitic c=10f
xwselh13 selh13 vss cparasitic c=10f
xwselhb13 selhb13 vss cparasitic c=10f
xwcg13 cg13 vss cparasitic c=10f
xwselh14 selh14 vss cparasitic c=10f
xwselhb14 selhb14 vss cparasitic c=10f
xwcg14 cg14 vss cparasitic c=10f

.ends traga
