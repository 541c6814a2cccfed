Traga top-code gain over temperature

.include ../ip/traga.sp
.include load_network.sp
.include selects.sp

.param vdd=3.3 vdig=1.2 code=14 fullrange=1
.option method=gear reltol=1e-4 klu noopiter

* supplies
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}

* 50 ohm differential source
vsourcep sourcep 0 dc 0 ac 0.5
rsourcep sourcep rfin_p 25
vsourcen sourcen 0 dc 0 ac 0.5 180
rsourcen sourcen rfin_n 25

* driver, tank and match, 50 ohm differential load
xdut rfin_p rfin_n outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute
+ vdd vdig 0 traga
xload outp outn vdd loadp loadn traga_load
rloadp loadp 0 25
rloadn loadn 0 25

.save v(loadp) v(loadn) i(vsupply)

.control
shell rm -f drift_table.txt

* step the temperature
foreach temperature -40 -15 10 27 50 80 105
  option temp = $temperature
  ac lin 3 1.9e9 2.1e9
  let gain = db(2 * (v(loadp) - v(loadn)))
  meas ac gain_at find gain at=2e9
  set gain_value = "$&gain_at"
  op
  let supply = -1000 * i(vsupply)
  echo "$temperature $gain_value" >> drift_table.txt
  echo "at $temperature C: gain $gain_value dB, supply current $&supply mA"
end
.endc

.end
