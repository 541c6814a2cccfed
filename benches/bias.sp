Traga bias start-up, alone with its outputs loaded

.include ../ip/traga_bias.sp

.param vdd=3.3 ramp=1u
.option method=gear reltol=1e-4

* supply ramped from 0 V
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* full range, not muted, each control through the driver's output resistance
rrngh vdd rngh 10k
rrnghb rnghb 0 10k
rmuteh muteh 0 10k
rmuteb vdd muteb 10k

xdut vdd 0 rngh rnghb muteh muteb iref vcas vprot vcm traga_bias

* iref into the top cell: steering switch, mirror diode and the tail's gate
* The tail's drain sits at ground, so its whole channel loads the mirror gate.
vmeas iref steer_in 0
rselect vdd select 10k
xsteer steer_in select mirror 0 sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xdiode mirror mirror 0 0 sg13_hv_nmos w=45u l=0.45u ng=18 as=9.3p ad=8.55p ps=57.44u pd=51.84u
xtail 0 mirror 0 0 sg13_hv_nmos w=2175u l=0.45u ng=870 as=435.5p ad=435p ps=2611u pd=2610u

* vcas into the top cell's cascode gates through the driver's 45 ohm switch
rcascode vcas cascode_gate 45
xcascode 0 cascode_gate 0 0 sg13_hv_nmos w=2400u l=0.45u ng=600 as=480.4p ad=480p ps=3202u pd=3200u

* vprot into every protective gate
xprotective 0 vprot 0 0 sg13_hv_nmos w=4086u l=0.45u ng=1040 as=817.3p ad=817p ps=5450u pd=5448u

* vcm into the input gates through the 2 x 100 ohm termination, and into
* the off cells' tails through their clamps
xtermp gp vcm 0 rppd w=10u l=3.55u b=0
xtermn gn vcm 0 rppd w=10u l=3.55u b=0
xinputp 0 gp 0 0 sg13_hv_nmos w=5107u l=0.45u ng=1284 as=1022p ad=1021p ps=6813u pd=6810u
xinputn 0 gn 0 0 sg13_hv_nmos w=5107u l=0.45u ng=1284 as=1022p ad=1021p ps=6813u pd=6810u
rdeselect vdd deselect 10k
xclamps tails deselect vcm 0 sg13_hv_nmos w=28u l=0.6u ng=28 as=5.6p ad=5.6p ps=34u pd=34u
xtails tails 0 0 0 sg13_hv_nmos w=6902u l=0.5u ng=2760 as=1381p ad=1380p ps=8282u pd=8280u

.control
shell rm -f bias_fast.txt bias_slow.txt
set appendwrite

* take iref of the started bias
* An operating point that finds the core off gives no reference, and the
* tables are then left unwritten.
op
let reference = i(vmeas)
let reference_ua = reference * 1e6
echo "iref_reference_ua = $&reference_ua"
if reference_ua < 100
  echo "bias: the operating point found the bias off"
  quit 1
end
set reference = "$&reference"

* ramp in 1 us from 0 V
save i(vmeas)
tran 5n 21u 0 20n uic
echo "# reference $reference ramp_end 1e-6" > bias_fast.txt
wrdata bias_fast.txt i(vmeas)

* ramp in 1 ms from 0 V
alterparam ramp=1m
reset
save i(vmeas)
tran 50n 1.02m 0 200n uic
echo "# reference $reference ramp_end 1e-3" > bias_slow.txt
wrdata bias_slow.txt i(vmeas)
.endc

.end
