Traga cell array testbench
.include ../ip/traga_array.sp

.param vdd=3.3
.param vcm=1.31 vcas=2.63 vprot={0.95*vdd}
.param code=14 iref=0.5m ain=0.5 aout=0

* Supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vcas vcas 0 {vcas}
vprot vprot 0 {vprot}
iref vdd iref {iref}

* Drive the gates differentially around vcm
vgp gp vcm dc 0 ac {ain}
vgn gn vcm dc 0 ac {ain} 180

* Hold the drains at VDD to read short-circuit drain currents
voutp outp 0 dc {vdd} ac {aout}
voutn outn 0 dc {vdd} ac {aout} 180

* Select one cell per code
vcg0 cg0 0 {code==0 ? vcas : 0}
vcg1 cg1 0 {code==1 ? vcas : 0}
vcg2 cg2 0 {code==2 ? vcas : 0}
vcg3 cg3 0 {code==3 ? vcas : 0}
vcg4 cg4 0 {code==4 ? vcas : 0}
vcg5 cg5 0 {code==5 ? vcas : 0}
vcg6 cg6 0 {code==6 ? vcas : 0}
vcg7 cg7 0 {code==7 ? vcas : 0}
vcg8 cg8 0 {code==8 ? vcas : 0}
vcg9 cg9 0 {code==9 ? vcas : 0}
vcg10 cg10 0 {code==10 ? vcas : 0}
vcg11 cg11 0 {code==11 ? vcas : 0}
vcg12 cg12 0 {code==12 ? vcas : 0}
vcg13 cg13 0 {code==13 ? vcas : 0}
vcg14 cg14 0 {code==14 ? vcas : 0}
vsh0 selh0 0 {code==0 ? vdd : 0}
vsh1 selh1 0 {code==1 ? vdd : 0}
vsh2 selh2 0 {code==2 ? vdd : 0}
vsh3 selh3 0 {code==3 ? vdd : 0}
vsh4 selh4 0 {code==4 ? vdd : 0}
vsh5 selh5 0 {code==5 ? vdd : 0}
vsh6 selh6 0 {code==6 ? vdd : 0}
vsh7 selh7 0 {code==7 ? vdd : 0}
vsh8 selh8 0 {code==8 ? vdd : 0}
vsh9 selh9 0 {code==9 ? vdd : 0}
vsh10 selh10 0 {code==10 ? vdd : 0}
vsh11 selh11 0 {code==11 ? vdd : 0}
vsh12 selh12 0 {code==12 ? vdd : 0}
vsh13 selh13 0 {code==13 ? vdd : 0}
vsh14 selh14 0 {code==14 ? vdd : 0}
vshb0 selhb0 0 {code==0 ? 0 : vdd}
vshb1 selhb1 0 {code==1 ? 0 : vdd}
vshb2 selhb2 0 {code==2 ? 0 : vdd}
vshb3 selhb3 0 {code==3 ? 0 : vdd}
vshb4 selhb4 0 {code==4 ? 0 : vdd}
vshb5 selhb5 0 {code==5 ? 0 : vdd}
vshb6 selhb6 0 {code==6 ? 0 : vdd}
vshb7 selhb7 0 {code==7 ? 0 : vdd}
vshb8 selhb8 0 {code==8 ? 0 : vdd}
vshb9 selhb9 0 {code==9 ? 0 : vdd}
vshb10 selhb10 0 {code==10 ? 0 : vdd}
vshb11 selhb11 0 {code==11 ? 0 : vdd}
vshb12 selhb12 0 {code==12 ? 0 : vdd}
vshb13 selhb13 0 {code==13 ? 0 : vdd}
vshb14 selhb14 0 {code==14 ? 0 : vdd}

xarray gp gn outp outn iref vprot vcm
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14
+ selh0 selh1 selh2 selh3 selh4 selh5 selh6 selh7 selh8 selh9 selh10 selh11 selh12 selh13 selh14
+ selhb0 selhb1 selhb2 selhb3 selhb4 selhb5 selhb6 selhb7 selhb8 selhb9 selhb10 selhb11 selhb12 selhb13 selhb14
+ 0 traga_array

.option method=gear reltol=1e-4

.control
set noaskquit
let omega = 2*pi*2e9
let gmdb = vector(15)
let phase = vector(15)
let itail = vector(15)

* Sweep both ranges over every code
let pass = 0
while pass < 2
  if pass = 0
    set range = full
    alterparam iref=0.5m
    let reference = 0.5e-3
  else
    set range = half
    alterparam iref=0.25m
    let reference = 0.25e-3
  end
  alterparam ain=0.5
  alterparam aout=0

  * Preset impossible values, so that a failed analysis voids the figures
  let const.gmdb = vector(15)*0 + 1000
  let const.itail = vector(15)*0 - 1
  let k = 0
  while k < 15
    alterparam code=$&k
    reset
    echo "running $range range, code $&k"
    op
    let const.itail[k] = -(i(voutp) + i(voutn))
    destroy all
    ac lin 1 2e9 2e9
    let gm = i(voutn) - i(voutp)
    let const.gmdb[k] = db(gm)
    let const.phase[k] = 180/pi*cph(gm)
    destroy all
    let k = k + 1
  end

  * Print the code table
  let failed = 0
  let k = 0
  while k < 15
    if gmdb[k] > 100
      let failed = 1
    end
    if itail[k] < 0
      let failed = 1
    end
    let value = gmdb[k]
    echo "gm_{$range}_db_$&k = $&value"
    let value = phase[k]
    echo "phase_{$range}_deg_$&k = $&value"
    let value = itail[k]*1e3
    echo "itail_{$range}_ma_$&k = $&value"
    let value = itail[k]/reference
    echo "ratio_{$range}_$&k = $&value"
    let k = k + 1
  end

  * The ladder's steps and range are reduced from the gain bench by benches/measure.tcl.
  if failed = 1
    echo "array bench: an analysis failed in the $range range"
  end

  * Measure feedthrough in mute
  * No cell takes iref in mute, so the reference is switched off here as the bias block steers it away.
  alterparam code=15
  alterparam iref=0
  reset
  ac lin 1 2e9 2e9
  let leak = db(i(voutn) - i(voutp))
  let margin = const.gmdb[0] - leak
  echo "gm_{$range}_mute_db = $&leak"
  echo "mute_margin_{$range}_db = $&margin"
  destroy all
  let pass = pass + 1
end

* Measure input and output capacitance at codes 0, 7 and 14
alterparam iref=0.5m
foreach code 0 7 14
  alterparam code=$code
  alterparam ain=0.5
  alterparam aout=0
  reset
  ac lin 1 2e9 2e9
  let yin = -i(vgp)/0.5
  let cin = imag(yin)/const.omega*1e15
  let gin = real(yin)*1e3
  echo "cin_side_ff_$code = $&cin"
  echo "gin_side_ms_$code = $&gin"
  destroy all
  alterparam ain=0
  alterparam aout=0.5
  reset
  ac lin 1 2e9 2e9
  let yout = -i(voutp)/0.5
  let cout = imag(yout)/const.omega*1e15
  let gout = real(yout)*1e3
  echo "cout_drain_ff_$code = $&cout"
  echo "gout_drain_ms_$code = $&gout"
  destroy all
end
.endc

.end
