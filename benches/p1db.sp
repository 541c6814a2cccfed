Traga output compression at the top code

.include ../ip/traga.sp
.include load_network.sp
.include selects.sp

.param vdd=3.3 vdig=1.2 code=14 fullrange=1
.option method=gear reltol=1e-4 klu

* supplies
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}

* 2 GHz source stepped in available power from 50 ohm differential
* The first level holds 4 ns and sets the small-signal gain, two coarse levels follow, and
* 1 dB steps of 3 ns cover the compression at every corner, which lies below 1 dBm in.
* The level is a function of time, not a node, because a source that reads a node kept the
* operating point from converging at fast. The sweep stops at 6 dBm in because a higher
* level stalled the transient at fast, far beyond compression.
.func level(t) = pwl(t, 0, -14, 4n, -14, 4.001n, -10, 7n, -10, 7.001n, -6, 10n, -6,
+ 10.001n, -5, 13n, -5, 13.001n, -4, 16n, -4, 16.001n, -3, 19n, -3, 19.001n, -2, 22n, -2,
+ 22.001n, -1, 25n, -1, 25.001n, 0, 28n, 0, 28.001n, 1, 31n, 1, 31.001n, 2, 34n, 2,
+ 34.001n, 3, 37n, 3, 37.001n, 4, 40n, 4, 40.001n, 5, 43n, 5, 43.001n, 6, 46n, 6)
bsourcep sourcep 0 v = 0.5 * sqrt(0.4 * pow(10, level(time) / 10)) * sin(2 * pi * 2e9 * time)
rsourcep sourcep rfin_p 25
bsourcen sourcen 0 v = -0.5 * sqrt(0.4 * pow(10, level(time) / 10)) * sin(2 * pi * 2e9 * time)
rsourcen sourcen rfin_n 25

* driver, tank and match, 50 ohm differential load
xdut rfin_p rfin_n outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute
+ vdd vdig 0 traga
xload outp outn vdd loadp loadn traga_load
rloadp loadp 0 25
rloadn loadn 0 25

.save v(loadp) v(loadn) v(outp) v(xdut.vprot) v(xdut.cg14) v(xdut.cg13)
.save v(xdut.xarray.c14p) v(xdut.xarray.d14p) v(xdut.xarray.tail14) v(xdut.xarray.c13p)
.tran 5p 46n 0 5p

.control
shell rm -f p1db_table.txt
echo "# columns pin_dbm pout_dbm vgd_on_protective vds_on_protective vds_on_cascode vgd_on_cascode vds_on_input vgd_off_cascode vds_off_protective vdb_protective" > p1db_table.txt
run

* take the fundamental over the last nanosecond of each level
* The lists repeat the levels of vlevel and the ends of their dwells.
let load = v(loadp) - v(loadn)
let inphase = load * cos(2 * pi * 2e9 * time)
let quadrature = load * sin(2 * pi * 2e9 * time)
compose levels values (-14) (-10) (-6) (-5) (-4) (-3) (-2) (-1) 0 1 2 3 4 5 6
compose ends values 4 7 10 13 16 19 22 25 28 31 34 37 40 43 46

* take terminal-pair voltages of the on cell (14) and an off cell (13), positive side
let on_protective_gd = v(outp) - v(xdut.vprot)
let on_protective_ds = v(outp) - v(xdut.xarray.c14p)
let on_cascode_ds = v(xdut.xarray.c14p) - v(xdut.xarray.d14p)
let on_cascode_gd = v(xdut.xarray.c14p) - v(xdut.cg14)
let on_input_ds = v(xdut.xarray.d14p) - v(xdut.xarray.tail14)
let off_cascode_gd = v(xdut.xarray.c13p) - v(xdut.cg13)
let off_protective_ds = v(outp) - v(xdut.xarray.c13p)
let protective_db = v(outp)
let index = 0
while index < 15
  let stop = ends[index] * 1e-9
  let start = stop - 1e-9
  meas tran part_i integ inphase from=$&start to=$&stop
  meas tran part_q integ quadrature from=$&start to=$&stop
  let amplitude = 2 * sqrt(part_i^2 + part_q^2) / 1e-9
  let pout = 10 * log10(amplitude^2 / 100 / 1e-3)
  let pin = levels[index]
  meas tran peak1 max on_protective_gd from=$&start to=$&stop
  meas tran peak2 max on_protective_ds from=$&start to=$&stop
  meas tran peak3 max on_cascode_ds from=$&start to=$&stop
  meas tran peak4 max on_cascode_gd from=$&start to=$&stop
  meas tran peak5 max on_input_ds from=$&start to=$&stop
  meas tran peak6 max off_cascode_gd from=$&start to=$&stop
  meas tran peak7 max off_protective_ds from=$&start to=$&stop
  meas tran peak8 max protective_db from=$&start to=$&stop
  echo "$&pin $&pout $&peak1 $&peak2 $&peak3 $&peak4 $&peak5 $&peak6 $&peak7 $&peak8" >> p1db_table.txt
  let index = index + 1
end
.endc

.end
