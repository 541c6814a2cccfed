Traga whole circuit with its decoder, codes stepped on clock edges

.include ../ip/traga.sp
.include load_network.sp

.param vdd=3.3 vdig=1.2
.option method=gear reltol=1e-4

* supplies
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}

* -20 dBm available at 2 GHz from 50 ohm differential
vsourcep sourcep 0 dc 0 sin(0 0.0316 2e9)
rsourcep sourcep rfin_p 25
vsourcen sourcen 0 dc 0 sin(0 -0.0316 2e9)
rsourcen sourcen rfin_n 25

* 100 MHz clock, reset pulsed after the start
vclock clock_source 0 pulse(0 {vdig} 5n 100p 100p 4.9n 10n)
rclock clock_source clock 50
vreset reset_source 0 pwl(0 {vdig} 2n {vdig} 2.1n 0 8n 0 8.1n {vdig})
rreset reset_source reset 200

* code inputs step 0 to 14, one code every 30 ns between clock edges, then the range falls
vcode0 code0_source 0 pwl(0 0 40n 0 40.1n {vdig} 70n {vdig} 70.1n 0 100n 0 100.1n {vdig} 130n {vdig} 130.1n 0 160n 0 160.1n {vdig} 190n {vdig} 190.1n 0 220n 0 220.1n {vdig} 250n {vdig} 250.1n 0 280n 0 280.1n {vdig} 310n {vdig} 310.1n 0 340n 0 340.1n {vdig} 370n {vdig} 370.1n 0 400n 0 400.1n {vdig} 430n {vdig} 430.1n 0)
vcode1 code1_source 0 pwl(0 0 70n 0 70.1n {vdig} 130n {vdig} 130.1n 0 190n 0 190.1n {vdig} 250n {vdig} 250.1n 0 310n 0 310.1n {vdig} 370n {vdig} 370.1n 0 430n 0 430.1n {vdig})
vcode2 code2_source 0 pwl(0 0 130n 0 130.1n {vdig} 250n {vdig} 250.1n 0 370n 0 370.1n {vdig})
vcode3 code3_source 0 pwl(0 0 250n 0 250.1n {vdig})
vrange range_source 0 pwl(0 {vdig} 460n {vdig} 460.1n 0)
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
alogic [sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d rng_d mute_d] [sel14_q sel13_q sel12_q sel11_q sel10_q sel9_q sel8_q sel7_q sel6_q sel5_q sel4_q sel3_q sel2_q sel1_q sel0_q rng_q mute_q] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdig} out_undef=0 t_rise=80p t_fall=80p)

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

.save v(loadp) v(loadn) i(vsupply) v(sel0) v(sel14) v(rng)
.tran 10p 500n 0 20p

.control
shell rm -f function_table.txt
run

* take the fundamental of each code over 12 ns, 16 ns after its clock edge
* The top cell's mirror gate needs about 15 ns to settle within 2%.
let load = v(loadp) - v(loadn)
let inphase = load * cos(2 * pi * 2e9 * time)
let quadrature = load * sin(2 * pi * 2e9 * time)
let code = 0
while code < 15
  let start = 31e-9 + code * 30e-9
  let stop = start + 12e-9
  meas tran part_i integ inphase from=$&start to=$&stop
  meas tran part_q integ quadrature from=$&start to=$&stop
  let amplitude = 2 * sqrt(part_i^2 + part_q^2) / 12e-9
  let gain = 20 * log10(2 * amplitude / 0.0632)
  echo "$&code $&gain" >> function_table.txt
  echo "function_gain_db_code$&code = $&gain"
  let code = code + 1
end

* compare supply current with the range pin at 1 and at 0
meas tran supply_full avg i(vsupply) from=451n to=463n
meas tran supply_half avg i(vsupply) from=485n to=500n
let ratio = supply_full / supply_half
let full = -1000 * supply_full
let half = -1000 * supply_half
echo "supply_ma_range1 = $&full"
echo "supply_ma_range0 = $&half"
echo "range_current_ratio = $&ratio"

* show that the decoder drove the selects
meas tran sel14_high max v(sel14) from=451n to=500n
meas tran sel0_high max v(sel0) from=31n to=43n
meas tran rng_low min v(rng) from=485n to=500n
.endc

.end
