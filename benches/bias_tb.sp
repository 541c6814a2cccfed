Traga bias testbench

.param vdd=3.3
.param tramp=1u
.include ../ip/traga_bias.sp

* Supply, ramped from 0 V in the transient
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* Range and select levels follow the supply, as the driver's outputs do
erngh rngh_drive 0 vdd 0 1
erngb rnghb_drive 0 vdd 0 0
esel sel 0 vdd 0 1
rrngh rngh_drive rngh 1k
rrnghb rnghb_drive rnghb 1k

xbias vdd 0 rngh rnghb iref vcas vprot vcm traga_bias

* Array stand-in: steering switch into the top-cell mirror diode
vmeas iref iref_in 0
xsteer iref_in sel mirror 0 sg13_hv_nmos w=10u l=0.45u ng=2 as=2.3p ad=1.9p ps=15.36u pd=10.76u
xdiode mirror mirror 0 0 sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xwiref iref 0 cparasitic c=30f

* Gate loads of the bias lines
xlvcm vcm 0 cparasitic c=5p
xlvcas vcas 0 cparasitic c=1p
xlvprot vprot 0 cparasitic c=2p

.nodeset v(xbias.vbn)=0.65 v(xbias.vbp)=2.3 v(xbias.vbpc)=1.8 v(xbias.kick)=0

.option method=gear reltol=1e-4

.control

* Full range
op
let iref_full = i(vmeas)
let icore_full = @n.xbias.xn2.nsg13_hv_nmos[ids]
let ibias_full = -i(vsup) - i(vmeas)
let iref_full_ua = iref_full*1e6
echo "iref_full_ua = $&iref_full_ua"
let icore_ua = icore_full*1e6
echo "icore_ua = $&icore_ua"
echo "vcm_v = $&v(vcm)"
echo "vcas_v = $&v(vcas)"
echo "vprot_v = $&v(vprot)"
echo "viref_v = $&v(iref)"
let ibias_full_ua = ibias_full*1e6
echo "ibias_full_ua = $&ibias_full_ua"
let ikick_ua = @n.xbias.xnsense.nsg13_hv_nmos[ids]*1e6
echo "ikick_ua = $&ikick_ua"

* Half range
alter @erngh[gain] = 0
alter @erngb[gain] = 1
op
let iref_half = i(vmeas)
let iref_half_ua = iref_half*1e6
echo "iref_half_ua = $&iref_half_ua"
let ibias_half_ua = (-i(vsup) - i(vmeas))*1e6
echo "ibias_half_ua = $&ibias_half_ua"
let icore_half_ua = @n.xbias.xn2.nsg13_hv_nmos[ids]*1e6
echo "icore_half_ua = $&icore_half_ua"

* Mute, full range
alter @erngh[gain] = 1
alter @erngb[gain] = 0
alter @esel[gain] = 0
op
let iref_mute_ua = i(vmeas)*1e6
echo "iref_mute_ua = $&iref_mute_ua"
echo "viref_mute_v = $&v(iref)"
let icore_mute_ua = @n.xbias.xn2.nsg13_hv_nmos[ids]*1e6
echo "icore_mute_ua = $&icore_mute_ua"
alter @esel[gain] = 1

* Start-up from 0 V is timed by the startup bench of the whole circuit.

* Reference current over temperature, full range
option temp=-40
op
let iref_cold_ua = i(vmeas)*1e6
let icore_cold_ua = @n.xbias.xn2.nsg13_hv_nmos[ids]*1e6
echo "iref_cold_ua = $&iref_cold_ua"
echo "icore_cold_ua = $&icore_cold_ua"
echo "vcm_cold_v = $&v(vcm)"
echo "vcas_cold_v = $&v(vcas)"
echo "vprot_cold_v = $&v(vprot)"
option temp=27
op
let iref_room_ua = i(vmeas)*1e6
let icore_room_ua = @n.xbias.xn2.nsg13_hv_nmos[ids]*1e6
echo "iref_room_ua = $&iref_room_ua"
echo "icore_room_ua = $&icore_room_ua"
echo "vcm_room_v = $&v(vcm)"
echo "vcas_room_v = $&v(vcas)"
echo "vprot_room_v = $&v(vprot)"
option temp=105
op
let iref_hot_ua = i(vmeas)*1e6
let icore_hot_ua = @n.xbias.xn2.nsg13_hv_nmos[ids]*1e6
echo "iref_hot_ua = $&iref_hot_ua"
echo "icore_hot_ua = $&icore_hot_ua"
echo "vcm_hot_v = $&v(vcm)"
echo "vcas_hot_v = $&v(vcas)"
echo "vprot_hot_v = $&v(vprot)"
.endc

.end
