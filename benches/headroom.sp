Traga cascode headroom at the top code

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

* Probe one finger of the top cell's switched cascode. It sits on the cascode's own drain,
* gate and source, so it carries the same current density, and its Vdsat is the cell's.
* Its finger follows the array's cascode sizing rule (4 um at L = 0.45 um).
xprobe xdut.xarray.c14p xdut.cg14 xdut.xarray.d14p 0 sg13_hv_nmos w=4u l=0.45u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
op

* take the probe's drop over its saturation voltage
let vds = @n.xprobe.nsg13_hv_nmos[vds]
let vdsat = @n.xprobe.nsg13_hv_nmos[vdss]
let headroom = vds - vdsat
let probe = @n.xprobe.nsg13_hv_nmos[ids] * 1e6
echo "cascode_probe_ua = $&probe"
echo "cascode_vds_v = $&vds"
echo "cascode_vdsat_v = $&vdsat"
echo "cascode_headroom_v = $&headroom"
.endc

.end
