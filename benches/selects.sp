* Traga select inputs at the decoder's levels

* Each level stands in for a standard-cell flip-flop output of the decoder,
* so it drives the driver through that cell's output resistance.

vsel0 sel0_level 0 {(code==0)?vdig:0}
rsel0 sel0_level sel0 1k
vsel1 sel1_level 0 {(code==1)?vdig:0}
rsel1 sel1_level sel1 1k
vsel2 sel2_level 0 {(code==2)?vdig:0}
rsel2 sel2_level sel2 1k
vsel3 sel3_level 0 {(code==3)?vdig:0}
rsel3 sel3_level sel3 1k
vsel4 sel4_level 0 {(code==4)?vdig:0}
rsel4 sel4_level sel4 1k
vsel5 sel5_level 0 {(code==5)?vdig:0}
rsel5 sel5_level sel5 1k
vsel6 sel6_level 0 {(code==6)?vdig:0}
rsel6 sel6_level sel6 1k
vsel7 sel7_level 0 {(code==7)?vdig:0}
rsel7 sel7_level sel7 1k
vsel8 sel8_level 0 {(code==8)?vdig:0}
rsel8 sel8_level sel8 1k
vsel9 sel9_level 0 {(code==9)?vdig:0}
rsel9 sel9_level sel9 1k
vsel10 sel10_level 0 {(code==10)?vdig:0}
rsel10 sel10_level sel10 1k
vsel11 sel11_level 0 {(code==11)?vdig:0}
rsel11 sel11_level sel11 1k
vsel12 sel12_level 0 {(code==12)?vdig:0}
rsel12 sel12_level sel12 1k
vsel13 sel13_level 0 {(code==13)?vdig:0}
rsel13 sel13_level sel13 1k
vsel14 sel14_level 0 {(code==14)?vdig:0}
rsel14 sel14_level sel14 1k
vrng rng_level 0 {(fullrange==1)?vdig:0}
rrng rng_level rng 1k
vmute mute_level 0 {(code==15)?vdig:0}
rmute mute_level mute 1k
