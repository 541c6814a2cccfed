Traga bias range change testbench

.param vdd=3.3
.include ../ip/traga_bias.sp

* supply
vsup vdd 0 {vdd}

* range selects at VDD, low together for 2 ns around each edge as the range shifter holds them
vrngh rngh_drive 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 202n 0 202.2n {vdd})
vrnghb rnghb_drive 0 pwl(0 0 102n 0 102.2n {vdd} 200n {vdd} 200.2n 0)
rrngh rngh_drive rngh 1k
rrnghb rnghb_drive rnghb 1k
rmuteh muteh 0 1k
rmuteb muteb vdd 1k

xbias vdd 0 rngh rnghb muteh muteb iref vcas vprot vcm traga_bias

* array stand-in: the top cell's mirror diode
vmeas iref mirror 0
xdiode mirror mirror 0 0 sg13_hv_nmos w=45u l=0.45u ng=18 as=9.3p ad=8.55p ps=57.44u pd=51.84u

* gate loads of the bias lines
xlvcm vcm 0 cparasitic c=5p
xlvcas vcas 0 cparasitic c=1p
xlvprot vprot 0 cparasitic c=2p

.option method=gear reltol=1e-4

.control
save i(vmeas) i(vsup) v(vcas) v(vcm) v(xbias.vbo) v(xbias.vboc)
tran 0.1n 400n

* The range falls at 100 ns and rises at 202 ns. Each error is iref 30 ns after an edge
* against its value just before the next one, and the full range's against 99 ns.
meas tran full find i(vmeas) at=99n
meas tran half find i(vmeas) at=199n
meas tran down_30 find i(vmeas) at=130n
meas tran up_30 find i(vmeas) at=232n
meas tran up_198 find i(vmeas) at=400n
meas tran supply_full find i(vsup) at=99n
meas tran supply_half find i(vsup) at=199n
meas tran vboc_full find v(xbias.vboc) at=99n
meas tran vboc_up_30 find v(xbias.vboc) at=232n
meas tran vcm_full find v(vcm) at=99n
meas tran vcm_up_30 find v(vcm) at=232n
let iref_full_ua = full * 1e6
let iref_half_ua = half * 1e6
let range_ratio = full / half
let range_down_error_pct = 100 * (down_30 / half - 1)
let range_up_error_pct = 100 * (up_30 / full - 1)
let range_up_error_198ns_pct = 100 * (up_198 / full - 1)
let supply_full_ma = -1000 * supply_full
let supply_half_ma = -1000 * supply_half
let vboc_step_mv = 1000 * (vboc_up_30 - vboc_full)
let vcm_step_mv = 1000 * (vcm_up_30 - vcm_full)
echo "iref_full_ua = $&iref_full_ua"
echo "iref_half_ua = $&iref_half_ua"
echo "range_ratio = $&range_ratio"
echo "range_down_error_pct = $&range_down_error_pct"
echo "range_up_error_pct = $&range_up_error_pct"
echo "range_up_error_198ns_pct = $&range_up_error_198ns_pct"
echo "supply_full_ma = $&supply_full_ma"
echo "supply_half_ma = $&supply_half_ma"
echo "vboc_step_30ns_mv = $&vboc_step_mv"
echo "vcm_step_30ns_mv = $&vcm_step_mv"
.endc

.end
