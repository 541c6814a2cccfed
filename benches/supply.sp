Traga supply current at the top code

.include ../ip/traga.sp
.include load_network.sp
.include selects.sp

.param vdd=3.3 vdig=1.2 code=14 fullrange=1
.option method=gear reltol=1e-4 klu

* supplies
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}

* -20 dBm available at 2 GHz from 50 ohm differential
vsourcep sourcep 0 dc 0 sin(0 0.0316 2e9)
rsourcep sourcep rfin_p 25
vsourcen sourcen 0 dc 0 sin(0 -0.0316 2e9)
rsourcen sourcen rfin_n 25

* driver, tank and match, 50 ohm differential load
xdut rfin_p rfin_n outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute
+ vdd vdig 0 traga
xload outp outn vdd loadp loadn traga_load
rloadp loadp 0 25
rloadn loadn 0 25

.save i(vsupply) i(vlogic)
.tran 20p 25n

.control
run

* average both supplies after settling
meas tran supply_avg avg i(vsupply) from=15n to=25n
meas tran logic_avg avg i(vlogic) from=15n to=25n
let idd = -1000 * supply_avg
let idig = -1000 * logic_avg
echo "idd_ma = $&idd"
echo "idig_ma = $&idig"
.endc

.end
