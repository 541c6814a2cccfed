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
* The drawn driver (450 um tall, sel0 at the bottom) is placed mirrored beside the array's
* control edge, 20 um away and centred on the array's control pins (822 um tall), so each
* cg, selh and selhb run fans out over its height difference plus the gap and the array's
* own inset, 25 to 283 um. Each run is 0.5 um of Metal3 at 12 aF/um2 and 31 aF/um of
* edge to the substrate, taken as 0.1 fF/um with its neighbours and vias. The input sits
* above the array's gate buses, about 100 um of 2 um Metal5 from its pins, 10 fF.
xwgp gp vss cparasitic c=10f
xwgn gn vss cparasitic c=10f
xwcg0 cg0 vss cparasitic c=28f  $ 283 um
xwselh0 selh0 vss cparasitic c=25f  $ 253 um
xwselhb0 selhb0 vss cparasitic c=25f  $ 252 um
xwcg1 cg1 vss cparasitic c=26f  $ 265 um
xwselh1 selh1 vss cparasitic c=24f  $ 236 um
xwselhb1 selhb1 vss cparasitic c=23f  $ 234 um
xwcg2 cg2 vss cparasitic c=25f  $ 248 um
xwselh2 selh2 vss cparasitic c=22f  $ 218 um
xwselhb2 selhb2 vss cparasitic c=22f  $ 217 um
xwcg3 cg3 vss cparasitic c=23f  $ 229 um
xwselh3 selh3 vss cparasitic c=20f  $ 199 um
xwselhb3 selhb3 vss cparasitic c=20f  $ 198 um
xwcg4 cg4 vss cparasitic c=21f  $ 210 um
xwselh4 selh4 vss cparasitic c=16f  $ 165 um
xwselhb4 selhb4 vss cparasitic c=16f  $ 164 um
xwcg5 cg5 vss cparasitic c=18f  $ 176 um
xwselh5 selh5 vss cparasitic c=13f  $ 130 um
xwselhb5 selhb5 vss cparasitic c=13f  $ 129 um
xwcg6 cg6 vss cparasitic c=14f  $ 141 um
xwselh6 selh6 vss cparasitic c=10f  $ 96 um
xwselhb6 selhb6 vss cparasitic c=9f  $ 94 um
xwcg7 cg7 vss cparasitic c=11f  $ 107 um
xwselh7 selh7 vss cparasitic c=6f  $ 61 um
xwselhb7 selhb7 vss cparasitic c=6f  $ 60 um
xwcg8 cg8 vss cparasitic c=7f  $ 72 um
xwselh8 selh8 vss cparasitic c=3f  $ 27 um
xwselhb8 selhb8 vss cparasitic c=2f  $ 25 um
xwcg9 cg9 vss cparasitic c=4f  $ 38 um
xwselh9 selh9 vss cparasitic c=5f  $ 48 um
xwselhb9 selhb9 vss cparasitic c=5f  $ 46 um
xwcg10 cg10 vss cparasitic c=4f  $ 39 um
xwselh10 selh10 vss cparasitic c=8f  $ 82 um
xwselhb10 selhb10 vss cparasitic c=8f  $ 80 um
xwcg11 cg11 vss cparasitic c=7f  $ 73 um
xwselh11 selh11 vss cparasitic c=12f  $ 116 um
xwselhb11 selhb11 vss cparasitic c=12f  $ 115 um
xwcg12 cg12 vss cparasitic c=11f  $ 111 um
xwselh12 selh12 vss cparasitic c=16f  $ 158 um
xwselhb12 selhb12 vss cparasitic c=16f  $ 156 um
xwcg13 cg13 vss cparasitic c=16f  $ 157 um
xwselh13 selh13 vss cparasitic c=21f  $ 214 um
xwselhb13 selhb13 vss cparasitic c=21f  $ 212 um
xwcg14 cg14 vss cparasitic c=22f  $ 219 um
xwselh14 selh14 vss cparasitic c=28f  $ 281 um
xwselhb14 selhb14 vss cparasitic c=28f  $ 279 um

.ends traga
