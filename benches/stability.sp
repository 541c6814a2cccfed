Traga two-port stability at the top code

.include ../ip/traga.sp
.include load_network.sp
.include selects.sp

.param vdd=3.3 vdig=1.2 code=14 fullrange=1
.option method=gear reltol=1e-4 klu noopiter

* supplies
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}

* Two copies of the driver with its load network take the open-circuit
* Z parameters in one sweep: the first is driven at its input port, the
* second at its load port. The 1 Gohm resistors only give the ports a DC path.
xforward inf inn outfp outfn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute
+ vdd vdig 0 traga
xloadf outfp outfn vdd loadfp loadfn traga_load
iforward inn inf dc 0 ac 1
rforwardp inf 0 1g
rforwardn inn 0 1g
rloadfp loadfp 0 1g
rloadfn loadfn 0 1g

xreverse inrp inrn outrp outrn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute
+ vdd vdig 0 traga
xloadr outrp outrn vdd loadrp loadrn traga_load
ireverse loadrn loadrp dc 0 ac 1
rreversep inrp 0 1g
rreversen inrn 0 1g
rloadrp loadrp 0 1g
rloadrn loadrn 0 1g

.save v(inf) v(inn) v(loadfp) v(loadfn) v(inrp) v(inrn) v(loadrp) v(loadrn)

.control
shell rm -f stability_full.txt stability_half.txt

* sweep both ranges
foreach range 1 0
  set table = stability_half.txt
  if $range = 1
    set table = stability_full.txt
  end
  alterparam fullrange = $range
  reset
  ac dec 40 1e8 1e10

  * write Z parameters per frequency
  let z11 = v(inf) - v(inn)
  let z21 = v(loadfp) - v(loadfn)
  let z12 = v(inrp) - v(inrn)
  let z22 = v(loadrp) - v(loadrn)
  let points = length(frequency)
  let index = 0
  while index < points
    let f = real(frequency[index])
    let a = real(z11[index])
    let b = imag(z11[index])
    let c = real(z12[index])
    let d = imag(z12[index])
    let e = real(z21[index])
    let g = imag(z21[index])
    let h = real(z22[index])
    let k = imag(z22[index])
    echo "$&f $&a $&b $&c $&d $&e $&g $&h $&k" >> $table
    let index = index + 1
  end
end
.endc

.end
