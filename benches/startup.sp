Traga bias start-up from every node at 0 V

.include ../ip/traga.sp
.include load_network.sp

.param vdd=3.3 vdig=1.2 ramp=1u late=0
* Every shifter resolves at once as the supplies rise, where the default gear order
* collapsed the time step (1 ms ramp with the drawn driver, and vdig late), so the runs
* are held at second order with a tight truncation tolerance and gmin at 1e-10 S. With
* trtol at 1 the 1 ms ramp at slow still stopped in one machine's CI. Run alone here it
* stopped as the mute shifter left its power-up state. At 0.5 it completed under every
* gmin and reltol tried.
.option method=gear maxord=2 trtol=0.5 reltol=1e-4 klu gmin=1e-10

* supplies ramped from 0 V, the logic supply after a wait of late
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vlogic vdig 0 dc {vdig} pwl(0 0 {late + 1p} 0 {late + ramp} {vdig})

* decoder outputs
* With both supplies ramped together the top code is held at the decoder's levels. With
* the logic supply late every output is low until vdig arrives, and the decoder then sits
* in reset, muted in the full range, so mute and rng follow vdig.
vsel14 sel14_level 0 {(late == 0) ? vdig : 0}
rsel14 sel14_level sel14 1k
vrng rng_level 0 {(late == 0) ? vdig : 0}
rrng rng_level rng {(late == 0) ? 1k : 1t}
rrnglate vdig rng {(late == 0) ? 1t : 1k}
rmute mute 0 {(late == 0) ? 1k : 1t}
rmutelate vdig mute {(late == 0) ? 1t : 1k}
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel4 sel4 0 1k
rsel5 sel5 0 1k
rsel6 sel6 0 1k
rsel7 sel7 0 1k
rsel8 sel8 0 1k
rsel9 sel9 0 1k
rsel10 sel10 0 1k
rsel11 sel11 0 1k
rsel12 sel12 0 1k
rsel13 sel13 0 1k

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
shell rm -f startup_fast.txt startup_slow.txt startup_late.txt
set appendwrite

* take the started core's branch
* The core current is read as the drop on its resistor, core_src, which the drawn bias
* labels. An operating point that finds the core off gives no reference, and the tables
* are then left unwritten.
op
let reference = v(xdut.xbias.core_src)
let reference_mv = reference * 1e3
echo "core_reference_mv = $&reference_mv"
if reference_mv < 20
  echo "startup: the operating point found the core off"
  quit 1
end
set reference = "$&reference"

* ramp in 1 us from 0 V
save v(xdut.xbias.core_src)
tran 5n 21u 0 20n uic
echo "# reference $reference ramp_end 1e-6" > startup_fast.txt
wrdata startup_fast.txt v(xdut.xbias.core_src)

* ramp in 1 ms from 0 V
alterparam ramp=1m
reset
save v(xdut.xbias.core_src)
tran 50n 1.02m 0 200n uic
echo "# reference $reference ramp_end 1e-3" > startup_slow.txt
wrdata startup_slow.txt v(xdut.xbias.core_src)

* ramp in 1 us with the logic supply 10 us late
* Until vdig arrives no select is high, so only the mute dummy can take iref.
alterparam ramp=1u
alterparam late=10u
reset
save v(xdut.xbias.core_src) v(xdut.iref)
tran 5n 31u 0 20n uic
echo "# reference $reference ramp_end 11e-6" > startup_late.txt
wrdata startup_late.txt v(xdut.xbias.core_src)
meas tran iref_wait_max_v max v(xdut.iref) from=1u to=10u
.endc

.end
