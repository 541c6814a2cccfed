Traga driver level shifters and cascode-gate switches

.include ../ip/traga_driver.sp

.param vdd=3.3 vdig=1.2 start=1 ramp=1u wait=0 release=1
.option method=gear reltol=1e-4

* supplies, flat unless start is 0
vvdd vdd 0 dc {vdd} pwl(0 {start * vdd} {ramp} {vdd})
vvdig vdig 0 dc {vdig} pwl(0 {start * vdig} {wait + 1p} {start * vdig} {wait + ramp} {vdig})
vvcas vcas 0 dc {0.75 * vdd} pwl(0 {0.75 * start * vdd} {ramp} {0.75 * vdd})

* device under test
xdriver vdd vdig 0 vcas
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14
+ selh0 selh1 selh2 selh3 selh4 selh5 selh6 selh7 selh8 selh9 selh10 selh11 selh12 selh13 selh14
+ selhb0 selhb1 selhb2 selhb3 selhb4 selhb5 selhb6 selhb7 selhb8 selhb9 selhb10 selhb11 selhb12 selhb13 selhb14
+ rngh rnghb muteh muteb traga_driver

* flip-flop outputs with 100 ps edges through 1 kohm
* Codes step 14, 13, mute, 14, 0 on clock edges at 10, 30, 50 and 70 ns, and the range is
* half from 20 to 40 ns. In a ramp run (start = 0) the flip-flops sit in reset, muted in the
* full range, until the release time. vdig may follow VDD after a wait.
bcode14 ff14 0 v = start * v(vdig) * pwl(time, 0, 1, 10n, 1, 10.1n, 0, 50n, 0, 50.1n, 1, 70n, 1, 70.1n, 0)
bcode13 ff13 0 v = start * v(vdig) * pwl(time, 0, 0, 10n, 0, 10.1n, 1, 30n, 1, 30.1n, 0)
bcode0 ff0 0 v = start * v(vdig) * pwl(time, 0, 0, 70n, 0, 70.1n, 1)
bmute ffm 0 v = v(vdig) * (1 - start + start * pwl(time, 0, 0, 30n, 0, 30.1n, 1, 50n, 1, 50.1n, 0))
+ * (time < release ? 1 : 0)
brange ffr 0 v = v(vdig) * (1 - start + start * pwl(time, 0, 1, 20n, 1, 20.1n, 0, 40n, 0, 40.1n, 1))
rff14 ff14 sel14 1k
rff13 ff13 sel13 1k
rff0 ff0 sel0 1k
rffm ffm mute 1k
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

* switched cascodes of cells 14, 13 and 0, one device a side at 0.8 of the input width
xcasc14p 0 cg14 0 0 sg13_hv_nmos w=1200u l=0.45u ng=300 as=228p ad=228p ps=1314u pd=1314u
xcasc14n 0 cg14 0 0 sg13_hv_nmos w=1200u l=0.45u ng=300 as=228p ad=228p ps=1314u pd=1314u
xcasc13p 0 cg13 0 0 sg13_hv_nmos w=849.6u l=0.45u ng=212 as=161.4p ad=161.4p ps=930.2u pd=930.2u
xcasc13n 0 cg13 0 0 sg13_hv_nmos w=849.6u l=0.45u ng=212 as=161.4p ad=161.4p ps=930.2u pd=930.2u
xcasc0p 0 cg0 0 0 sg13_hv_nmos w=9.532u l=0.45u ng=3 as=2.288p ad=2.288p ps=14.149u pd=14.149u
xcasc0n 0 cg0 0 0 sg13_hv_nmos w=9.532u l=0.45u ng=3 as=2.288p ad=2.288p ps=14.149u pd=14.149u

* steering, mirror pull-down and tail clamp gates of the same cells
xsteer14 0 selh14 0 0 sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xoff14 0 selhb14 0 0 sg13_hv_nmos w=4u l=0.6u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xclamp14 0 selhb14 0 0 sg13_hv_nmos w=2u l=0.6u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xsteer13 0 selh13 0 0 sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xoff13 0 selhb13 0 0 sg13_hv_nmos w=4u l=0.6u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xclamp13 0 selhb13 0 0 sg13_hv_nmos w=2u l=0.6u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xsteer0 0 selh0 0 0 sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xoff0 0 selhb0 0 0 sg13_hv_nmos w=4u l=0.6u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xclamp0 0 selhb0 0 0 sg13_hv_nmos w=2u l=0.6u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* mute and range switches in the bias
xmute 0 muteh 0 0 sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmuteoff 0 muteb 0 0 sg13_hv_nmos w=4u l=0.6u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrangeon 0 rnghb 0 0 sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrangeoff 0 rngh 0 0 sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
let supply = @vvdd[dc]
let logic = @vvdig[dc]
let mid = supply / 2
let vin = logic / 2
let vcasv = 0.75 * supply
let vset = 0.98 * vcasv
let vclear = 0.02 * vcasv

* step the codes
save v(sel14) v(sel13) v(sel0) v(mute) v(rng) v(selh14) v(selhb14) v(selh13) v(selhb13)
+ v(selh0) v(selhb0) v(muteh) v(muteb) v(rngh) v(rnghb) v(cg14) v(cg13) v(cg0)
+ v(xdriver.xshift14.a) v(xdriver.xshift14.b) v(xdriver.xshift13.a) v(xdriver.xshift13.b)
tran 10p 90n 0 100p

* time the latch flip of cell 14
meas tran latch_select_s trig v(sel14) val=vin rise=1 targ v(xdriver.xshift14.a) val=mid fall=1
meas tran latch_deselect_s trig v(sel14) val=vin fall=1 targ v(xdriver.xshift14.b) val=mid fall=1

* time the outputs of cell 14
meas tran selh_rise_s trig v(sel14) val=vin rise=1 targ v(selh14) val=mid rise=1
meas tran selhb_fall_s trig v(sel14) val=vin rise=1 targ v(selhb14) val=mid fall=1
meas tran selh_fall_s trig v(sel14) val=vin fall=1 targ v(selh14) val=mid fall=1
meas tran selhb_rise_s trig v(sel14) val=vin fall=1 targ v(selhb14) val=mid rise=1
meas tran muteh_rise_s trig v(mute) val=vin rise=1 targ v(muteh) val=mid rise=1
meas tran muteh_fall_s trig v(mute) val=vin fall=1 targ v(muteh) val=mid fall=1
meas tran rngh_fall_s trig v(rng) val=vin fall=1 targ v(rngh) val=mid fall=1
meas tran rngh_rise_s trig v(rng) val=vin rise=1 targ v(rngh) val=mid rise=1

* time make before break at each code change
meas tran overlap_14_13_s trig v(selh13) val=mid rise=1 targ v(selh14) val=mid fall=1
meas tran overlap_13_mute_s trig v(muteh) val=mid rise=1 targ v(selh13) val=mid fall=1
meas tran overlap_mute_14_s trig v(selh14) val=mid rise=1 targ v(muteh) val=mid fall=1
meas tran overlap_14_0_s trig v(selh0) val=mid rise=1 targ v(selh14) val=mid fall=2

* find the highest point where both outputs of one shifter are up
let both14 = (v(selh14) + v(selhb14) - abs(v(selh14) - v(selhb14))) / 2
let both13 = (v(selh13) + v(selhb13) - abs(v(selh13) - v(selhb13))) / 2
let bothm = (v(muteh) + v(muteb) - abs(v(muteh) - v(muteb))) / 2
let bothr = (v(rngh) + v(rnghb) - abs(v(rngh) - v(rnghb))) / 2
meas tran both_high_14_v max both14 from=1n to=90n
meas tran both_high_13_v max both13 from=1n to=90n
meas tran both_high_mute_v max bothm from=1n to=90n
meas tran both_high_range_v max bothr from=1n to=90n

* time the cascode gates to 2 percent of VCAS
meas tran cg14_on_s trig v(sel14) val=vin rise=1 targ v(cg14) val=vset rise=1
meas tran cg14_off_s trig v(sel14) val=vin fall=1 targ v(cg14) val=vclear fall=1
meas tran cg0_on_s trig v(sel0) val=vin rise=1 targ v(cg0) val=vset rise=1
meas tran cg13_off_s trig v(sel13) val=vin fall=1 targ v(cg13) val=vclear fall=1

* ramp from 0 V in 1 us and in 1 ms with the decoder in reset
foreach length 1u 1m
  alterparam start = 0
  alterparam ramp = $length
  reset
  save v(vdd) v(selh0) v(selh1) v(selh2) v(selh3) v(selh4) v(selh5) v(selh6) v(selh7) v(selh8) v(selh9)
  + v(selh10) v(selh11) v(selh12) v(selh13) v(selh14) v(muteh) v(rngh)
  if $length = 1u
    tran 1n 2u 0 10n uic
  else
    tran 100n 1.01m 0 1u uic
  end
  let powered = v(vdd) gt 1
  let peak = 0
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let cell_peak = vecmax(v(selh{$cell}) * powered)
    if cell_peak > peak
      let peak = cell_peak
    end
  end
  let last = length(time) - 1
  let muted = v(muteh)[last]
  let full = v(rngh)[last]
  echo "ramp_{$length}_selh_peak_v = $&peak"
  echo "after_ramp_{$length}_muteh_v = $&muted"
  echo "after_ramp_{$length}_rngh_v = $&full"
end

* hold vdig at 0 V for 10 us after a 1 us VDD ramp, then leave reset
alterparam start = 0
alterparam ramp = 1u
alterparam wait = 11u
alterparam release = 13u
reset
save v(vdd) v(vdig) v(muteh) v(muteb) v(selh0) v(selh14) v(rngh)
tran 2n 14u 0 20n uic
meas tran waiting_muteh_v find v(muteh) at=10.9u
meas tran waiting_muteb_v find v(muteb) at=10.9u
meas tran waiting_muteh_min_v min v(muteh) from=1u to=10.9u
meas tran waiting_muteb_max_v max v(muteb) from=1u to=10.9u
meas tran waiting_selh14_v find v(selh14) at=10.9u
meas tran reset_muteh_v find v(muteh) at=12.9u
meas tran released_muteh_v find v(muteh) at=14u
meas tran released_muteb_v find v(muteb) at=14u
.endc

.end
