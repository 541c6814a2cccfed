Traga whole-circuit gain at 2 GHz for the model comparison

* Run by model/fit.tcl in the run folder. traga_top.sp is the top level of
* ip/traga.sp without its includes, because the cells come from the corner's netlist.
.include header.spice
.include cells.spice
.include traga_top.sp
.include load_network.sp
.include selects.sp

.param code=14 fullrange=1
.option klu noopiter keepopinfo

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
* part of the comparison taken by this run
* model/fit.tcl sets these three lines in each part's copy of this deck.
set part_ranges = ( 1 0 )
set part_codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set part_out = model_circuit.txt

set units=degrees
shell rm -f $part_out
let level = @vlogic[dc]
set level = "$&level"

foreach range $part_ranges
  alter vrng dc = 0
  if $range = 1
    alter vrng dc = $level
  end
  foreach code $part_codes
    if $code = 15
      if $range = 0
        break
      end
    end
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

    * take transducer gain as twice the load voltage per volt of source
    save v(loadp) v(loadn) i(vsupply)
    ac lin 1 2e9 2e9
    let load = 2 * (v(loadp) - v(loadn))
    let gain = db(load)
    let turn = cph(load)
    let supply = -1000 * op1.i(vsupply)
    echo "circuit $range $code $&gain $&turn $&supply" >> $part_out
    destroy all
  end
end
.endc

.end
