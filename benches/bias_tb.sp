Traga bias testbench

.param vdd=3.3
.include ../ip/traga_bias.sp

* supply
vsup vdd 0 {vdd}

* range, select and mute levels at VDD, as the driver's outputs give them
erngh rngh_drive 0 vdd 0 1
erngb rnghb_drive 0 vdd 0 0
emuteh muteh_drive 0 vdd 0 0
emuteb muteb_drive 0 vdd 0 1
esel sel 0 vdd 0 1
rrngh rngh_drive rngh 1k
rrnghb rnghb_drive rnghb 1k
rmuteh muteh_drive muteh 1k
rmuteb muteb_drive muteb 1k

xbias vdd 0 rngh rnghb muteh muteb iref vcas vprot vcm traga_bias

* array stand-in: the top cell's steering switch into its mirror diode
vmeas iref iref_in 0
xsteer iref_in sel mirror 0 sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xdiode mirror mirror 0 0 sg13_hv_nmos w=45u l=0.45u ng=18 as=9.3p ad=8.55p ps=57.44u pd=51.84u
xwiref iref 0 cparasitic c=30f

* gate loads of the bias lines
xlvcm vcm 0 cparasitic c=5p
xlvcas vcas 0 cparasitic c=1p
xlvprot vprot 0 cparasitic c=2p

.option method=gear reltol=1e-4

.control
* The core's own branch is read at xn1, the replica of one input finger. Every state
* below must find the started core, so a core current under 1 uA is reported as off.

* take the full range
op
let core_ua = @n.xbias.xn1.nsg13_hv_nmos[ids] * 1e6
let iref_ua = i(vmeas) * 1e6
let bias_ua = (-i(vsup) - i(vmeas)) * 1e6
let headroom = v(vprot) - v(vcas)
echo "core_full_ua = $&core_ua"
echo "iref_full_ua = $&iref_ua"
echo "bias_full_ua = $&bias_ua"
echo "vcm_v = $&v(vcm)"
echo "vcas_v = $&v(vcas)"
echo "vprot_v = $&v(vprot)"
echo "vprot_less_vcas_v = $&headroom"
echo "iref_node_v = $&v(iref)"
if core_ua < 1
  echo "bias testbench: the core is off in the full range"
end

* take the half range
alter @erngh[gain] = 0
alter @erngb[gain] = 1
op
let core_ua = @n.xbias.xn1.nsg13_hv_nmos[ids] * 1e6
let iref_ua = i(vmeas) * 1e6
let bias_ua = (-i(vsup) - i(vmeas)) * 1e6
echo "core_half_ua = $&core_ua"
echo "iref_half_ua = $&iref_ua"
echo "bias_half_ua = $&bias_ua"

* mute in the full range
* The stand-in's steering is off, so iref must go to the dummy diode and stay near a Vgs.
alter @erngh[gain] = 1
alter @erngb[gain] = 0
alter @esel[gain] = 0
alter @emuteh[gain] = 1
alter @emuteb[gain] = 0
op
let core_ua = @n.xbias.xn1.nsg13_hv_nmos[ids] * 1e6
let iref_ua = i(vmeas) * 1e6
let bias_ua = (-i(vsup) - i(vmeas)) * 1e6
echo "core_mute_ua = $&core_ua"
echo "iref_mute_ua = $&iref_ua"
echo "bias_mute_ua = $&bias_ua"
echo "iref_node_mute_v = $&v(iref)"

* sweep temperature in the full range
alter @esel[gain] = 1
alter @emuteh[gain] = 0
alter @emuteb[gain] = 1
foreach temperature -40 27 105
  option temp=$temperature
  op
  let core_ua = @n.xbias.xn1.nsg13_hv_nmos[ids] * 1e6
  let iref_ua = i(vmeas) * 1e6
  let headroom = v(vprot) - v(vcas)
  echo "core_ua_at_$temperature = $&core_ua"
  echo "iref_ua_at_$temperature = $&iref_ua"
  echo "vcm_v_at_$temperature = $&v(vcm)"
  echo "vcas_v_at_$temperature = $&v(vcas)"
  echo "vprot_less_vcas_v_at_$temperature = $&headroom"
end
.endc

.end
