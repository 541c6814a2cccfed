Traga two-port stability over codes, ranges and modes

.include ../ip/traga.sp
.include load_network.sp
.include selects.sp

.param vdd=3.3 vdig=1.2 code=14 fullrange=1
.option method=gear reltol=1e-4 klu noopiter

* supplies
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}

* Four copies of the driver with its load network take the open-circuit Z parameters of
* both modes in one sweep: each is driven at one port, differentially or in common mode
* (half the test current into each pin). The 1 Gohm resistors only give the ports a DC path.

* differential, driven at the input
xforward inf inn outfp outfn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute
+ vdd vdig 0 traga
xloadf outfp outfn vdd loadfp loadfn traga_load
iforward inn inf dc 0 ac 1
rforwardp inf 0 1g
rforwardn inn 0 1g
rloadfp loadfp 0 1g
rloadfn loadfn 0 1g

* differential, driven at the load
xreverse inrp inrn outrp outrn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute
+ vdd vdig 0 traga
xloadr outrp outrn vdd loadrp loadrn traga_load
ireverse loadrn loadrp dc 0 ac 1
rreversep inrp 0 1g
rreversen inrn 0 1g
rloadrp loadrp 0 1g
rloadrn loadrn 0 1g

* common mode, driven at the input
xcommonf incp incn outcp outcn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute
+ vdd vdig 0 traga
xloadcf outcp outcn vdd loadcp loadcn traga_load
icommonfp 0 incp dc 0 ac 0.5
icommonfn 0 incn dc 0 ac 0.5
rcommonfp incp 0 1g
rcommonfn incn 0 1g
rloadcp loadcp 0 1g
rloadcn loadcn 0 1g

* common mode, driven at the load
xcommonr inqp inqn outqp outqn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute
+ vdd vdig 0 traga
xloadcr outqp outqn vdd loadqp loadqn traga_load
icommonrp 0 loadqp dc 0 ac 0.5
icommonrn 0 loadqn dc 0 ac 0.5
rcommonrp inqp 0 1g
rcommonrn inqn 0 1g
rloadqp loadqp 0 1g
rloadqn loadqn 0 1g

.save v(inf) v(inn) v(loadfp) v(loadfn) v(inrp) v(inrn) v(loadrp) v(loadrn)
.save v(incp) v(incn) v(loadcp) v(loadcn) v(inqp) v(inqn) v(loadqp) v(loadqn)

.control
shell rm -f stability_*.txt

* sweep codes and ranges
foreach code 14 7 0
  foreach range 1 0
    set rangename = half
    if $range = 1
      set rangename = full
    end
    alterparam code = $code
    alterparam fullrange = $range
    reset
    ac dec 40 1e8 1e10

    * write Z parameters per frequency, differential then common mode
    foreach differential 1 0
      set mode = common
      if $differential = 1
        set mode = differential
        let z11 = v(inf) - v(inn)
        let z21 = v(loadfp) - v(loadfn)
        let z12 = v(inrp) - v(inrn)
        let z22 = v(loadrp) - v(loadrn)
      end
      if $differential = 0
        let z11 = (v(incp) + v(incn)) / 2
        let z21 = (v(loadcp) + v(loadcn)) / 2
        let z12 = (v(inqp) + v(inqn)) / 2
        let z22 = (v(loadqp) + v(loadqn)) / 2
      end
      set table = stability_{$mode}_{$rangename}_code{$code}.txt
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
  end
end
.endc

.end
