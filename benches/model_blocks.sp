Traga model fit from the blocks at 2 GHz

* Run by model/fit.tcl in the run folder, which holds the corner's header, the
* cells and copies of the select stand-ins.
.include header.spice
.include cells.spice
.include selects.sp

.param code=14 fullrange=1

* Direct Newton never converges here, so every operating point goes straight
* to gmin stepping, by the default factor of 10, which converges with the drawn
* bias and driver where steps of 3 failed.
.option klu noopiter keepopinfo

* supplies
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}

* 50 ohm differential source
vsourcep sourcep 0 dc 0 ac 0.5
rsourcep sourcep rfin_p 25
vsourcen sourcen 0 dc 0 ac 0.5 180
rsourcen sourcen rfin_n 25

* blocks, wired as the top level wires them
xinput rfin_p rfin_n gp gn vcm 0 traga_input
xarray gp gn outp outn iref vprot vcm
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14
+ selh0 selh1 selh2 selh3 selh4 selh5 selh6 selh7 selh8 selh9 selh10 selh11 selh12 selh13 selh14
+ selhb0 selhb1 selhb2 selhb3 selhb4 selhb5 selhb6 selhb7 selhb8 selhb9 selhb10 selhb11 selhb12 selhb13 selhb14
+ 0 traga_array
xbias vdd 0 rngh rnghb muteh muteb iref vcas vprot vcm traga_bias
xdriver vdd vdig 0 vcas
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 rng mute
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14
+ selh0 selh1 selh2 selh3 selh4 selh5 selh6 selh7 selh8 selh9 selh10 selh11 selh12 selh13 selh14
+ selhb0 selhb1 selhb2 selhb3 selhb4 selhb5 selhb6 selhb7 selhb8 selhb9 selhb10 selhb11 selhb12 selhb13 selhb14
+ rngh rnghb muteh muteb traga_driver

* Hold the outputs at the supply. Their AC current is then the cells' short-circuit
* output, and their DC current the selected tail. The same sources drive the
* outputs when the output admittance is taken.
voutp outp 0 dc {vdd} ac 0
voutn outn 0 dc {vdd} ac 0 180

.control
* part of the fit taken by this run
* model/fit.tcl sets these four lines in each part's copy of this deck.
set part_output = 1
set part_ranges = ( 1 0 )
set part_codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 )
set part_out = model_blocks.txt

set units=degrees
shell rm -f $part_out
let level = @vlogic[dc]
set level = "$&level"

* Every ac below writes its operating point (keepopinfo) as plot op1 beside ac1,
* and destroy all restarts the numbering.
* take the output admittance in mute (state 2) and at the top code of each range (1, 0)
alter vsourcep acmag = 0
alter vsourcen acmag = 0
alter voutp acmag = 0.5
alter voutn acmag = 0.5
if $part_output = 1
  foreach state 2 1 0
    foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      alter vsel$cell dc = 0
    end
    alter vrng dc = $level
    alter vmute dc = $level
    if $state = 1
      alter vsel14 dc = $level
      alter vmute dc = 0
    end
    if $state = 0
      alter vsel14 dc = $level
      alter vmute dc = 0
      alter vrng dc = 0
    end

    save i(voutp) i(voutn)
    ac lin 1 2e9 2e9
    let admittance = (i(voutn) - i(voutp)) / 2
    let conductance = real(admittance)
    let capacitance = imag(admittance) / (2 * pi * 2e9)
    let tail = -1000 * (op1.i(voutp) + op1.i(voutn))
    echo "output $state $&conductance $&capacitance $&tail" >> $part_out
    destroy all
  end
end

* restore the input drive
alter vsourcep acmag = 0.5
alter vsourcen acmag = 0.5
alter voutp acmag = 0
alter voutn acmag = 0

foreach range $part_ranges
  alter vrng dc = 0
  if $range = 1
    alter vrng dc = $level
  end
  alter vmute dc = 0

  foreach code $part_codes
    foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      if $cell = $code
        alter vsel$cell dc = $level
      else
        alter vsel$cell dc = 0
      end
    end

    * take gate voltage, short-circuit output current and supply currents
    save v(gp) v(gn) i(voutp) i(voutn) i(vsupply)
    ac lin 1 2e9 2e9
    let gate = v(gp) - v(gn)
    let drain = i(voutn) - i(voutp)
    let gate_re = real(gate)
    let gate_im = imag(gate)
    let drain_re = real(drain)
    let drain_im = imag(drain)
    let tail = -1000 * (op1.i(voutp) + op1.i(voutn))
    let bias = -1000 * op1.i(vsupply)
    echo "block $range $code $&gate_re $&gate_im $&drain_re $&drain_im $&tail $&bias" >> $part_out
    destroy all
  end
end
.endc

.end
