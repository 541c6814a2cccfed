Traga cell array transconductance steps at 2 GHz

.include ../ip/traga_array.sp
.include load_network.sp

.param vdd=3.3

* supply and bias references
vsupply vdd 0 {vdd}
* VCM and VCAS at the bias block's values (1.45 V, and 0.54 V below VPROT at slow and 105 C)
vcmsource cmsource 0 1.45
vcassource cassource 0 {0.95*vdd-0.54}
vprotsource protsource 0 {0.95*vdd}

* VPROT and VCM through the bias block's divider impedance and 8.4 pF decaps
rprot protsource vprot 1k
xcprot vprot 0 cap_cmim w=75u l=75u
rcm cmsource vcm 1k
xccm vcm 0 cap_cmim w=75u l=75u

* reference current, full or half
ireference vdd iref dc 0.5m

* 50 ohm differential source around VCM, the input block's 2 x 100 ohm termination on rppd
vsourcep sourcep cmsource dc 0 ac 0.5
rsourcep sourcep gp 25
vsourcen sourcen cmsource dc 0 ac 0.5 180
rsourcen sourcen gn 25
xtermp gp vcm 0 rppd w=10u l=3.55u b=0
xtermn gn vcm 0 rppd w=10u l=3.55u b=0

* cascode gates through the driver's 45 ohm switch, VCAS on the selected cell
vcg0 cgsource0 0 0
rcg0 cgsource0 cg0 45
vcg1 cgsource1 0 0
rcg1 cgsource1 cg1 45
vcg2 cgsource2 0 0
rcg2 cgsource2 cg2 45
vcg3 cgsource3 0 0
rcg3 cgsource3 cg3 45
vcg4 cgsource4 0 0
rcg4 cgsource4 cg4 45
vcg5 cgsource5 0 0
rcg5 cgsource5 cg5 45
vcg6 cgsource6 0 0
rcg6 cgsource6 cg6 45
vcg7 cgsource7 0 0
rcg7 cgsource7 cg7 45
vcg8 cgsource8 0 0
rcg8 cgsource8 cg8 45
vcg9 cgsource9 0 0
rcg9 cgsource9 cg9 45
vcg10 cgsource10 0 0
rcg10 cgsource10 cg10 45
vcg11 cgsource11 0 0
rcg11 cgsource11 cg11 45
vcg12 cgsource12 0 0
rcg12 cgsource12 cg12 45
vcg13 cgsource13 0 0
rcg13 cgsource13 cg13 45
vcg14 cgsource14 0 0
rcg14 cgsource14 cg14 45

* selects at VDD or 0
vselh0 selh0 0 0
vselh1 selh1 0 0
vselh2 selh2 0 0
vselh3 selh3 0 0
vselh4 selh4 0 0
vselh5 selh5 0 0
vselh6 selh6 0 0
vselh7 selh7 0 0
vselh8 selh8 0 0
vselh9 selh9 0 0
vselh10 selh10 0 0
vselh11 selh11 0 0
vselh12 selh12 0 0
vselh13 selh13 0 0
vselh14 selh14 0 0
vselhb0 selhb0 0 {vdd}
vselhb1 selhb1 0 {vdd}
vselhb2 selhb2 0 {vdd}
vselhb3 selhb3 0 {vdd}
vselhb4 selhb4 0 {vdd}
vselhb5 selhb5 0 {vdd}
vselhb6 selhb6 0 {vdd}
vselhb7 selhb7 0 {vdd}
vselhb8 selhb8 0 {vdd}
vselhb9 selhb9 0 {vdd}
vselhb10 selhb10 0 {vdd}
vselhb11 selhb11 0 {vdd}
vselhb12 selhb12 0 {vdd}
vselhb13 selhb13 0 {vdd}
vselhb14 selhb14 0 {vdd}

* the array alone, its drain currents sensed into the tank and match
xarray gp gn outp outn iref vprot vcm
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14
+ selh0 selh1 selh2 selh3 selh4 selh5 selh6 selh7 selh8 selh9 selh10 selh11 selh12 selh13 selh14
+ selhb0 selhb1 selhb2 selhb3 selhb4 selhb5 selhb6 selhb7 selhb8 selhb9 selhb10 selhb11 selhb12 selhb13 selhb14
+ 0 traga_array
vsensep tankp outp 0
vsensen tankn outn 0
xload tankp tankn vdd loadp loadn traga_load
rloadp loadp 0 25
rloadn loadn 0 25

.control
shell rm -f array_full.txt array_half.txt
save vdd cassource sourcep sourcen vsensep#branch vsensen#branch

* take the supply once for the select levels
op
let supply = v(vdd)
set supply = "$&supply"
let cascode = v(cassource)
set cascode = "$&cascode"

* sweep both reference currents and select each cell in turn
foreach full 1 0
  set range = half
  alter ireference dc = 0.25m
  if $full = 1
    set range = full
    alter ireference dc = 0.5m
  end
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      if $cell = $code
        alter vcg$cell dc = $cascode
        alter vselh$cell dc = $supply
        alter vselhb$cell dc = 0
      else
        alter vcg$cell dc = 0
        alter vselh$cell dc = 0
        alter vselhb$cell dc = $supply
      end
    end
    ac lin 1 2e9 2e9

    * differential drain current per volt of source EMF
    * The selected pair's channel loads the gate lines more in the wider cells, and the
    * tail ladder makes up for that loss, so the source drives the gates through the
    * termination as the input block does.
    let gm = (i(vsensep) - i(vsensen)) / (v(sourcep) - v(sourcen))
    let gm_db = db(gm)
    let gm_deg = 180 / pi * cph(gm)
    echo "$code $&gm_db $&gm_deg" >> array_{$range}.txt
    echo "gm_db_{$range}_code$code = $&gm_db"
    destroy all
  end
end
.endc

.end
