Traga driver level shifters and cascode-gate switches

.include ../ip/traga_driver.sp

.param vdd=3.3 vdig=1.2
.option method=gear reltol=1e-4

* supplies
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdig}
vvcas vcas 0 2.3

* device under test
xdriver vdd vdig 0 vcas sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 rng cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 selh0 selh1 selh2 selh3
+ selh4 selh5 selh6 selh7 selh8 selh9 selh10 selh11 selh12 selh13 selh14 selhb0 selhb1 selhb2 selhb3
+ selhb4 selhb5 selhb6 selhb7 selhb8 selhb9 selhb10 selhb11 selhb12 selhb13 selhb14 rngh rnghb traga_driver

* flip-flop outputs with 100 ps edges and 1 kohm of output resistance
* Codes step 14, 13, 0, 14 on 100 MHz clock edges, and the range drops for 20 ns.
vcode14 ff14 0 pwl(0 {vdig} 10n {vdig} 10.1n 0 50n 0 50.1n {vdig})
vcode13 ff13 0 pwl(0 0 10n 0 10.1n {vdig} 30n {vdig} 30.1n 0)
vcode0 ff0 0 pwl(0 0 30n 0 30.1n {vdig} 50n {vdig} 50.1n 0)
vrange ffr 0 pwl(0 {vdig} 20n {vdig} 20.1n 0 40n 0 40.1n {vdig})
rff14 ff14 sel14 1k
rff13 ff13 sel13 1k
rff0 ff0 sel0 1k
rffr ffr rng 1k
rff1 sel1 0 1k
rff2 sel2 0 1k
rff3 sel3 0 1k
rff4 sel4 0 1k
rff5 sel5 0 1k
rff6 sel6 0 1k
rff7 sel7 0 1k
rff8 sel8 0 1k
rff9 sel9 0 1k
rff10 sel10 0 1k
rff11 sel11 0 1k
rff12 sel12 0 1k

* cascode gates, two devices of a third of the input width per cell
xcasc14 0 cg14 0 0 sg13_hv_nmos w=533.33u l=0.45u ng=54 as=181.3p ad=181.3p ps=1103u pd=1103u
xcasc13 0 cg13 0 0 sg13_hv_nmos w=377.58u l=0.45u ng=38 as=128.4p ad=128.4p ps=781u pd=781u
xcasc12 0 cg12 0 0 sg13_hv_nmos w=267.31u l=0.45u ng=27 as=90.89p ad=90.89p ps=553u pd=553u
xcasc11 0 cg11 0 0 sg13_hv_nmos w=189.25u l=0.45u ng=19 as=64.35p ad=64.35p ps=391.4u pd=391.4u
xcasc10 0 cg10 0 0 sg13_hv_nmos w=133.98u l=0.45u ng=14 as=45.55p ad=45.55p ps=277.5u pd=277.5u
xcasc9 0 cg9 0 0 sg13_hv_nmos w=94.85u l=0.45u ng=10 as=32.25p ad=32.25p ps=196.5u pd=196.5u
xcasc8 0 cg8 0 0 sg13_hv_nmos w=67.15u l=0.45u ng=7 as=22.83p ad=22.83p ps=139.1u pd=139.1u
xcasc7 0 cg7 0 0 sg13_hv_nmos w=47.54u l=0.45u ng=5 as=16.16p ad=16.16p ps=98.48u pd=98.48u
xcasc6 0 cg6 0 0 sg13_hv_nmos w=33.66u l=0.45u ng=4 as=11.44p ad=11.44p ps=70.04u pd=70.04u
xcasc5 0 cg5 0 0 sg13_hv_nmos w=23.83u l=0.45u ng=3 as=8.102p ad=8.102p ps=49.7u pd=49.7u
xcasc4 0 cg4 0 0 sg13_hv_nmos w=16.87u l=0.45u ng=2 as=5.736p ad=5.736p ps=35.1u pd=35.1u
xcasc3 0 cg3 0 0 sg13_hv_nmos w=11.94u l=0.45u ng=2 as=4.06p ad=4.06p ps=25.24u pd=25.24u
xcasc2 0 cg2 0 0 sg13_hv_nmos w=8.46u l=0.45u ng=1 as=2.876p ad=2.876p ps=17.6u pd=17.6u
xcasc1 0 cg1 0 0 sg13_hv_nmos w=5.99u l=0.45u ng=1 as=2.037p ad=2.037p ps=12.66u pd=12.66u
xcasc0 0 cg0 0 0 sg13_hv_nmos w=4.24u l=0.45u ng=1 as=1.442p ad=1.442p ps=9.16u pd=9.16u

* switch gates in the cells and the bias
xload_selh0 0 selh0 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selhb0 0 selhb0 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selh1 0 selh1 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selhb1 0 selhb1 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selh2 0 selh2 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selhb2 0 selhb2 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selh3 0 selh3 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selhb3 0 selhb3 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selh4 0 selh4 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selhb4 0 selhb4 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selh5 0 selh5 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selhb5 0 selhb5 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selh6 0 selh6 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selhb6 0 selhb6 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selh7 0 selh7 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selhb7 0 selhb7 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selh8 0 selh8 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selhb8 0 selhb8 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selh9 0 selh9 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selhb9 0 selhb9 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selh10 0 selh10 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selhb10 0 selhb10 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selh11 0 selh11 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selhb11 0 selhb11 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selh12 0 selh12 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selhb12 0 selhb12 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selh13 0 selh13 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selhb13 0 selhb13 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selh14 0 selh14 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_selhb14 0 selhb14 0 0 sg13_hv_nmos w=50u l=0.45u ng=5 as=17p ad=17p ps=106.8u pd=106.8u
xload_rngh 0 rngh 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xload_rnghb 0 rnghb 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* AC probe current into the top cascode gate
iprobe 0 cg14 dc 0 ac 1

.control
save v(sel14) v(sel13) v(sel0) v(rng) v(selh14) v(selhb14) v(selh13) v(selhb13)
+ v(cg14) v(cg13) v(cg0) v(rngh) v(rnghb) i(vvdd) i(vvdig) i(vvcas)
let supply = @vvdd[dc]
let logic = @vvdig[dc]

* check the operating point with cell 14 selected
op
if abs(v(cg14) - 2.3) > 0.05
  echo "operating point failed: cg14 not at VCAS"
end
if v(selhb14) > 0.1 * supply
  echo "operating point failed: selhb14 not low"
end

* impedance of the selected top cascode gate
ac lin 1 2e9 2e9
let zon = mag(v(cg14))
echo "cg14_on_z_2ghz_ohm = $&zon"

* step the codes
tran 5p 80n
let mid = supply / 2
let vin = logic / 2
let vset = 0.98 * 2.3
let vclear = 0.02 * 2.3
let idd = -i(vvdd)
let idig = -i(vvdig)
let icas = -i(vvcas)

* levels with cell 14 selected in the full range
meas tran selh_selected_v find v(selh14) at=78n
meas tran selhb_selected_v find v(selhb14) at=78n
meas tran cg_selected_v find v(cg14) at=78n
meas tran selh_unselected_v find v(selh13) at=78n
meas tran selhb_unselected_v find v(selhb13) at=78n
meas tran cg_unselected_v find v(cg13) at=78n
meas tran rngh_full_v find v(rngh) at=78n
meas tran rnghb_full_v find v(rnghb) at=78n
meas tran rngh_half_v find v(rngh) at=38n
meas tran rnghb_half_v find v(rnghb) at=38n

* time the shift of cell 14 and of the range
let selh_rise_s = -1
let selhb_fall_s = -1
let selh_fall_s = -1
let selhb_rise_s = -1
let rngh_fall_s = -1
let rngh_rise_s = -1
meas tran selh_rise_s trig v(sel14) val=vin rise=1 targ v(selh14) val=mid rise=1
meas tran selhb_fall_s trig v(sel14) val=vin rise=1 targ v(selhb14) val=mid fall=1
meas tran selh_fall_s trig v(sel14) val=vin fall=1 targ v(selh14) val=mid fall=1
meas tran selhb_rise_s trig v(sel14) val=vin fall=1 targ v(selhb14) val=mid rise=1
meas tran rngh_fall_s trig v(rng) val=vin fall=1 targ v(rngh) val=mid fall=1
meas tran rngh_rise_s trig v(rng) val=vin rise=1 targ v(rngh) val=mid rise=1

* time the cascode gates to 2 percent of VCAS
let cg14_on_s = -1
let cg14_off_s = -1
let cg0_on_s = -1
let cg0_off_s = -1
meas tran cg14_on_s trig v(sel14) val=vin rise=1 targ v(cg14) val=vset rise=1
meas tran cg14_off_s trig v(sel14) val=vin fall=1 targ v(cg14) val=vclear fall=1
meas tran cg0_on_s trig v(sel0) val=vin rise=1 targ v(cg0) val=vset rise=1
meas tran cg0_off_s trig v(sel0) val=vin fall=1 targ v(cg0) val=vclear fall=1

* average the supply currents once every node has settled
meas tran idd_static_a avg idd from=70n to=80n
meas tran idig_static_a avg idig from=70n to=80n
meas tran icas_static_a avg icas from=70n to=80n
.endc

.end
