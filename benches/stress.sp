Traga terminal voltages at the top code and in mute

.include ../ip/traga.sp
.include load_network.sp
.include selects.sp

.param vdd=3.3 vdig=1.2 code=14 fullrange=1
.option method=gear reltol=1e-4 klu noopiter

* supplies
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}

* quiet 50 ohm differential source
rsourcep rfin_p 0 25
rsourcen rfin_n 0 25

* driver, tank and match, 50 ohm differential load
xdut rfin_p rfin_n outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute
+ vdd vdig 0 traga
xload outp outn vdd loadp loadn traga_load
rloadp loadp 0 25
rloadn loadn 0 25

.control
shell rm -f stress_code14.txt stress_mute.txt
set altshow

* list every device at the top code
op
let supply = -1000 * i(vsupply)
echo "supply_ma_code14 = $&supply"
show n : l vgs vds > stress_code14.txt

* list every device in mute
let level = @vlogic[dc]
alter vsel14 dc = 0
alter vmute dc = $&level
op
let supply = -1000 * i(vsupply)
echo "supply_ma_mute = $&supply"
show n : l vgs vds > stress_mute.txt
.endc

.end
