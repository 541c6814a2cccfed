Traga bias start-up from every node at 0 V

.include ../ip/traga.sp
.include load_network.sp
.include selects.sp

.param vdd=3.3 vdig=1.2 code=14 fullrange=1 ramp=1u
.option method=gear reltol=1e-4 klu

* supplies ramped from 0 V
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vlogic vdig 0 dc {vdig} pwl(0 0 {ramp} {vdig})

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
shell rm -f startup_fast.txt startup_slow.txt
set appendwrite

* take the started core's branch current
* The core is read at xn1, its replica of one input finger. An operating point that finds
* the core off gives no reference, and the tables are then left unwritten.
op
let reference = @n.xdut.xbias.xn1.nsg13_hv_nmos[ids]
let reference_ua = reference * 1e6
echo "core_reference_ua = $&reference_ua"
if reference_ua < 1
  echo "startup: the operating point found the core off"
  quit 1
end
set reference = "$&reference"

* ramp in 1 us from 0 V
save @n.xdut.xbias.xn1.nsg13_hv_nmos[ids]
tran 5n 21u 0 20n uic
echo "# reference $reference ramp_end 1e-6" > startup_fast.txt
wrdata startup_fast.txt @n.xdut.xbias.xn1.nsg13_hv_nmos[ids]

* ramp in 1 ms from 0 V
alterparam ramp=1m
reset
save @n.xdut.xbias.xn1.nsg13_hv_nmos[ids]
tran 50n 1.02m 0 200n uic
echo "# reference $reference ramp_end 1e-3" > startup_slow.txt
wrdata startup_slow.txt @n.xdut.xbias.xn1.nsg13_hv_nmos[ids]
.endc

.end
