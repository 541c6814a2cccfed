Traga two-tone intermodulation at the top code

* Run by model/fit.tcl in the run folder at the typical corner.
.include header.spice
.include cells.spice
.include traga_top.sp
.include load_network.sp
.include selects.sp

.param code=14 fullrange=1
.option klu noopiter

* supplies
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}

* two tones of equal available power from 50 ohm differential
* The tones lie 200 MHz apart, so tones and third-order products all repeat in 10 ns.
* Each level settles for 3 ns (about five tank time constants) and is then read for 10 ns.
.func level(t) = pwl(t, 0, -18, 13n, -18, 13.001n, -13, 26n, -13)
.func tones(t) = sin(2 * pi * 1.9e9 * t) + sin(2 * pi * 2.1e9 * t)
bsourcep sourcep 0 v = 0.5 * sqrt(0.4 * pow(10, level(time) / 10)) * tones(time)
rsourcep sourcep rfin_p 25
bsourcen sourcen 0 v = -0.5 * sqrt(0.4 * pow(10, level(time) / 10)) * tones(time)
rsourcen sourcen rfin_n 25

* driver, tank and match, 50 ohm differential load
xdut rfin_p rfin_n outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute
+ vdd vdig 0 traga
xload outp outn vdd loadp loadn traga_load
rloadp loadp 0 25
rloadn loadn 0 25

.save v(loadp) v(loadn) v(xdut.gp) v(xdut.gn)
* A 10 ps step moved a3/a1 by 0.06% at the lower level and 1.2% at the higher one
* against a 5 ps step, and cut the run from 1.7 to 1.0 minutes at tt.
.tran 10p 26n 0 10p

.control
shell rm -f model_twotone.txt
run

* take the amplitude of each tone and product over each window
let load = v(loadp) - v(loadn)
let gate = v(xdut.gp) - v(xdut.gn)
compose levels values (-18) (-13)
compose ends values 13 26
let index = 0
while index < 2
  let stop = ends[index] * 1e-9
  let start = stop - 10e-9
  let pin = levels[index]
  foreach frequency 1.7e9 1.9e9 2.1e9 2.3e9
    let inphase = load * cos(2 * pi * $frequency * time)
    let quadrature = load * sin(2 * pi * $frequency * time)
    meas tran part_i integ inphase from=$&start to=$&stop
    meas tran part_q integ quadrature from=$&start to=$&stop
    let load_amplitude = 2 * sqrt(part_i^2 + part_q^2) / 10e-9
    let inphase = gate * cos(2 * pi * $frequency * time)
    let quadrature = gate * sin(2 * pi * $frequency * time)
    meas tran part_i integ inphase from=$&start to=$&stop
    meas tran part_q integ quadrature from=$&start to=$&stop
    let gate_amplitude = 2 * sqrt(part_i^2 + part_q^2) / 10e-9
    echo "tone $&pin $frequency $&gate_amplitude $&load_amplitude" >> model_twotone.txt
  end
  let index = index + 1
end
.endc

.end
