Traga whole circuit with its decoder, codes stepped on clock edges

.include ../ip/traga.sp
.include load_network.sp

.param vdd=3.3 vdig=1.2

* Relaxed to the SPICE default tolerance, which halves the time points of this run. Every
* figure here compares windows of the same run, so none of them moves with it. KLU keeps the
* factorization cheap at the slow corner, where Sparse 1.3 pivots into six times the fill-in.
.option method=gear reltol=1e-3 klu

* supplies
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}

* -20 dBm available at 2 GHz from 50 ohm differential, in bursts
* The tone is on only around the measuring windows, so the stretches between take long steps.
venvelope envelope 0 pwl(0 0 41.5n 0 42n 1 46.2n 1 46.5n 0 83.5n 0 84n 1 88.2n 1 88.5n 0 121.5n 0 122n 1 126.2n 1 126.5n 0 163.5n 0 164n 1 168.2n 1 168.5n 0 201.5n 0 202n 1 206.2n 1 206.5n 0 229.5n 0 230n 1 234.2n 1 234.5n 0 249.5n 0 250n 1 254.2n 1 254.5n 0 269.5n 0 270n 1 274.2n 1 274.5n 0 289.5n 0 290n 1 294.2n 1 294.5n 0 309.5n 0 310n 1 314.2n 1 314.5n 0 329.5n 0 330n 1 334.2n 1 334.5n 0 349.5n 0 350n 1 354.2n 1 354.5n 0 369.5n 0 370n 1 374.2n 1 374.5n 0 389.5n 0 390n 1 394.2n 1 394.5n 0 409.5n 0 410n 1 414.2n 1 414.5n 0 429.5n 0 430n 1 434.2n 1 434.5n 0 449.5n 0 450n 1 454.2n 1 454.5n 0 469.5n 0 470n 1 474.2n 1 474.5n 0 489.5n 0 490n 1 494.2n 1 494.5n 0)
bsourcep sourcep 0 v = 0.0316 * sin(2 * pi * 2e9 * time) * v(envelope)
rsourcep sourcep rfin_p 25
bsourcen sourcen 0 v = -0.0316 * sin(2 * pi * 2e9 * time) * v(envelope)
rsourcen sourcen rfin_n 25

* Pace the time step during the bursts. The small outputs of the low codes would otherwise be
* integrated in steps sized for the large bias charges, which reads them up to 2 dB low. This
* RC sees the same envelope at 1 V and keeps every burst near 20 ps a step.
bpace pace_source 0 v = sin(2 * pi * 2e9 * time) * v(envelope)
rpace pace_source pace 100
cpace pace 0 1p

* 100 MHz clock, reset pulsed after the start
vclock clock_source 0 pulse(0 {vdig} 5n 100p 100p 4.9n 10n)
rclock clock_source clock 50
vreset reset_source 0 pwl(0 {vdig} 2n {vdig} 2.1n 0 8n 0 8.1n {vdig})
rreset reset_source reset 200

* code inputs between clock edges
* Mute until the edge at 15 ns, then code 14, the range low from the edge at 95 ns and
* high again from the edge at 175 ns, and codes 0 to 13 in the full range every 20 ns
* from the edge at 215 ns.
vcode0 code0_source 0 pwl(0 {vdig} 10n {vdig} 10.1n 0 230n 0 230.1n {vdig} 250n {vdig} 250.1n 0 270n 0 270.1n {vdig} 290n {vdig} 290.1n 0 310n 0 310.1n {vdig} 330n {vdig} 330.1n 0 350n 0 350.1n {vdig} 370n {vdig} 370.1n 0 390n 0 390.1n {vdig} 410n {vdig} 410.1n 0 430n 0 430.1n {vdig} 450n {vdig} 450.1n 0 470n 0 470.1n {vdig})
vcode1 code1_source 0 pwl(0 {vdig} 210n {vdig} 210.1n 0 250n 0 250.1n {vdig} 290n {vdig} 290.1n 0 330n 0 330.1n {vdig} 370n {vdig} 370.1n 0 410n 0 410.1n {vdig} 450n {vdig} 450.1n 0)
vcode2 code2_source 0 pwl(0 {vdig} 210n {vdig} 210.1n 0 290n 0 290.1n {vdig} 370n {vdig} 370.1n 0 450n 0 450.1n {vdig})
vcode3 code3_source 0 pwl(0 {vdig} 210n {vdig} 210.1n 0 370n 0 370.1n {vdig})
vrange range_source 0 pwl(0 {vdig} 90n {vdig} 90.1n 0 170n 0 170.1n {vdig})
rcode0 code0_source code0 200
rcode1 code1_source code1 200
rcode2 code2_source code2 200
rcode3 code3_source code3 200
rrange range_source range 200

* decoder RTL in Icarus between bridges
ainputs [clock reset code3 code2 code1 code0 range] [clock_d reset_d code3_d code2_d code1_d code0_d range_d] logic_in
.model logic_in adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p)
adecoder [clock_d reset_d code3_d code2_d code1_d code0_d range_d] [sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d rng_d mute_d] decoder
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/traga_decoder.vvp"] delay=150p
aselects [sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] [sel14_q sel13_q sel12_q sel11_q sel10_q sel9_q sel8_q sel7_q sel6_q sel5_q sel4_q sel3_q sel2_q sel1_q sel0_q] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdig} out_undef=0 t_rise=80p t_fall=80p)

* The flip-flops power up in reset, so mute and the range start high before the RTL sets them.
* The operating point is then the muted state, not one with every steering device off.
areset [rng_d mute_d] [rng_q mute_q] logic_reset
.model logic_reset dac_bridge(out_low=0 out_high={vdig} out_undef={vdig} t_rise=80p t_fall=80p)

* flip-flop outputs through their output resistance
rsel0 sel0_q sel0 1k
rsel1 sel1_q sel1 1k
rsel2 sel2_q sel2 1k
rsel3 sel3_q sel3 1k
rsel4 sel4_q sel4 1k
rsel5 sel5_q sel5 1k
rsel6 sel6_q sel6 1k
rsel7 sel7_q sel7 1k
rsel8 sel8_q sel8 1k
rsel9 sel9_q sel9 1k
rsel10 sel10_q sel10 1k
rsel11 sel11_q sel11 1k
rsel12 sel12_q sel12 1k
rsel13 sel13_q sel13 1k
rsel14 sel14_q sel14 1k
rrng rng_q rng 1k
rmute mute_q mute 1k

* driver, tank and match, 50 ohm differential load
xdut rfin_p rfin_n outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute
+ vdd vdig 0 traga
xload outp outn vdd loadp loadn traga_load
rloadp loadp 0 25
rloadn loadn 0 25

.save v(loadp) v(loadn) i(vsupply) v(mute) v(rng)
.save v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14)
.tran 500p 495n

.control
shell rm -f function_table.txt function_mute.txt function_range.txt
run
let logic = @vlogic[dc]
let load = v(loadp) - v(loadn)
let inphase = load * cos(2 * pi * 2e9 * time)
let quadrature = load * sin(2 * pi * 2e9 * time)

* show that the decoder muted before the edge at 15 ns
meas tran mute_before avg v(mute) from=12n to=15n
let level = mute_before / logic
echo "# mute_level $&level" > function_mute.txt

* take the top code in 2 ns windows centred 30 and 72 ns after leaving mute
* Every window of this run has the same burst around it, 2.5 ns of lead and 2 ns long.
foreach after 30 72
  let from = (14 + $after) * 1e-9
  let to = from + 2e-9
  meas tran part_i integ inphase from=$&from to=$&to
  meas tran part_q integ quadrature from=$&from to=$&to
  let amplitude = 2 * sqrt(part_i^2 + part_q^2) / 2e-9
  let gain = 20 * log10(2 * amplitude / 0.0632)
  meas tran select_top avg v(sel14) from=$&from to=$&to
  let fraction = select_top / logic
  echo "$after $&gain $&fraction" >> function_mute.txt
  echo "mute_exit_gain_db_at_{$after}ns = $&gain"
end
echo "14 $&gain $&fraction" > function_table.txt

* take the top code 30 and 72 ns after the range falls and 30 ns after it rises
* Rows give the range after its edge and the time since the range was last set. The full
* range's settled window is the one 72 ns after leaving mute, 86 ns after the start.
foreach start 86 124 166 204
  set label = "1 86"
  if $start = 124
    set label = "0 30"
  end
  if $start = 166
    set label = "0 72"
  end
  if $start = 204
    set label = "1 30"
  end
  let from = $start * 1e-9
  let to = from + 2e-9
  meas tran part_i integ inphase from=$&from to=$&to
  meas tran part_q integ quadrature from=$&from to=$&to
  let amplitude = 2 * sqrt(part_i^2 + part_q^2) / 2e-9
  let gain = 20 * log10(2 * amplitude / 0.0632)
  meas tran range_level avg v(rng) from=$&from to=$&to
  let fraction = range_level / logic
  echo "$label $&gain $&fraction" >> function_range.txt
end

* take each code 17 to 19 ns after its edge
let code = 0
while code < 14
  let from = (232 + code * 20) * 1e-9
  let to = from + 2e-9
  meas tran part_i integ inphase from=$&from to=$&to
  meas tran part_q integ quadrature from=$&from to=$&to
  let amplitude = 2 * sqrt(part_i^2 + part_q^2) / 2e-9
  let gain = 20 * log10(2 * amplitude / 0.0632)
  set line = "$&code"
  meas tran select_level avg v(sel$line) from=$&from to=$&to
  let fraction = select_level / logic
  echo "$&code $&gain $&fraction" >> function_table.txt
  echo "function_gain_db_code$&code = $&gain"
  let code = code + 1
end

* compare supply current with the range pin at 1 and at 0
meas tran supply_full avg i(vsupply) from=75n to=95n
meas tran supply_half avg i(vsupply) from=130n to=160n
meas tran range_low avg v(rng) from=130n to=160n
let ratio = supply_full / supply_half
let full = -1000 * supply_full
let half = -1000 * supply_half
let rng_fraction = range_low / logic
echo "supply_ma_range1 = $&full"
echo "supply_ma_range0 = $&half"
echo "rng_level_range0 = $&rng_fraction"
echo "range_current_ratio = $&ratio"
.endc

.end
