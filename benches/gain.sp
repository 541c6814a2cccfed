Traga gain over codes at 2 GHz

.include ../ip/traga.sp
.include load_network.sp
.include selects.sp

.param vdd=3.3 vdig=1.2 code=14 fullrange=1
.option method=gear reltol=1e-4

* Direct Newton never converges on the whole circuit, so every operating point goes
* straight to gmin stepping instead of first spending the iteration limit. Steps of 3
* took 8% fewer iterations, but with the bias and driver drawn they failed at tt, -40 C,
* so gmin steps by the default factor of 10.
.option noopiter klu

* supplies
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}

* 50 ohm differential source
vsourcep sourcep 0 dc 0 ac 0.5
rsourcep sourcep rfin_p 25
vsourcen sourcen 0 dc 0 ac 0.5 180
rsourcen sourcen rfin_n 25

* driver, tank and match, 50 ohm differential load
xdut rfin_p rfin_n outp outn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute
+ vdd vdig 0 traga
xload outp outn vdd loadp loadn traga_load
rloadp loadp 0 25
rloadn loadn 0 25

.control
set units=degrees
shell rm -f gain_table.txt mute_table.txt input_table.txt gain_sweep_code*.txt
let level = @vlogic[dc]
set level = "$&level"

* sweep ranges and codes
* The selects are set by alter rather than alterparam, so each code needs no new parse.
foreach range 1 0
  set rangename = half
  alter vrng dc = 0
  if $range = 1
    set rangename = full
    alter vrng dc = $level
  end
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      if $cell = $code
        alter vsel$cell dc = $level
      else
        alter vsel$cell dc = 0
      end
    end
    alter vmute dc = 0
    if $code = 15
      alter vmute dc = $level
    end
    save v(loadp) v(loadn) v(xdut.gp) v(xdut.gn) v(rfin_p) v(rfin_n) v(sourcep)
    ac lin 51 1e9 3.5e9

    * take transducer gain as twice the load voltage per volt of source
    let gain = db(2 * (v(loadp) - v(loadn)))
    let turn = cph(v(loadp) - v(loadn))
    let divider = db(v(xdut.gp) - v(xdut.gn))
    meas ac gain_at find gain at=2e9
    meas ac phase_at find turn at=2e9
    meas ac divider_at find divider at=2e9

    if $code < 15
      meas ac peak max gain
      let edge = peak - 3
      meas ac lower when gain=edge rise=1
      meas ac upper when gain=edge fall=last
      let bandwidth = (upper - lower) / 1e6
      echo "$range $code $&gain_at $&phase_at $&bandwidth" >> gain_table.txt
      echo "gain_db_{$rangename}_code$code = $&gain_at"
      echo "phase_deg_{$rangename}_code$code = $&phase_at"
      echo "bandwidth_mhz_{$rangename}_code$code = $&bandwidth"
      echo "input_divider_db_{$rangename}_code$code = $&divider_at"
    else
      echo "$range $&gain_at" >> mute_table.txt
      echo "mute_gain_db_{$rangename} = $&gain_at"
    end

    * take the differential input impedance at every code
    if $code < 15
      let impedance = (v(rfin_p) - v(rfin_n)) * 25 / (v(sourcep) - v(rfin_p))
      let resistance = real(impedance)
      let reactance = imag(impedance)
      meas ac input_r find resistance at=2e9
      meas ac input_x find reactance at=2e9
      echo "$range $code $&input_r $&input_x" >> input_table.txt
      if $range = 1
        if $code = 0 | $code = 14
          echo "input_resistance_ohm_code$code = $&input_r"
          echo "input_reactance_ohm_code$code = $&input_x"
        end
      end
    end

    * keep the full-range response of a few codes for the datasheet
    if $range = 1
      if $code = 0 | $code = 5 | $code = 10 | $code = 14
        wrdata gain_sweep_code{$code}.txt gain
      end
    end

    destroy all
  end
end
.endc

.end
