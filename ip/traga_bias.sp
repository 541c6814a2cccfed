* Traga bias

.subckt traga_bias vdd vss rngh rnghb muteh muteb iref vcas vprot vcm

* Constant-gm core
* The core sits nearer strong inversion than a T/R core would, to steepen the hot end of the
* current. Making it stronger still drops the slow cold current below 0.7 of typical.
xn1 vbn vbn vss vss sg13_hv_nmos w=12.5u l=2u ng=10 as=2.75p ad=2.375p ps=19.4u pd=16.3u $ W/L 6.25 at 10 uA, nearer strong inversion, so the current rises faster than T/R above room temperature
xn2 vbpc vbn core_src vss sg13_hv_nmos w=100u l=2u ng=80 as=19.38p ad=19p ps=133.5u pd=130.4u $ eight times xn1 puts a gate-source difference of about nVt ln 8 across xrcore
xrcore core_src vss vss rppd w=2u l=94.0u $ core current 9.9 uA at tt, iref is 40.4 times this
xp1 mirror_ref vbp vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ mirror unit, 10 uA at about 0.3 V overdrive, long L for matching
xp1c vbp vbpc mirror_ref vdd sg13_hv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ cascode unit, same density as the output cascodes
xrcasc vbp vbpc vss rppd w=1u l=192u $ 50 kohm, 0.5 V at 10 uA sets the mirror source-drain voltage under every cascode
xp2 mirror_core vbp vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ mirror unit feeding xn1
xp2c vbn vbpc mirror_core vdd sg13_hv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ cascode unit feeding xn1
xwvbp vbp vdd cparasitic c=50f $ gate bus to four mirrors
xwvbpc vbpc vdd cparasitic c=50f $ gate bus to four cascodes

* Start-up
* The pull-up stack draws about 0.5 uA for good. Once the core runs, xnsense holds kick low and xnkick is reverse biased.
xpkick1 kick_a vss vdd vdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak always-on pull-up, first of three in series
xpkick2 kick_b vss kick_a vdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, second
xpkick3 kick vss kick_b vdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, third
xnsense kick vbn vss vss sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ sinks about 4 uA once started, several times the pull-up at every corner
xnkick vbpc kick vbn vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ start-up device, pulls the PMOS gates down and lifts vbn while the core is off

* Output gate lines
* The output mirrors hang on their own gate lines, behind an NMOS mirror and with decoupling, because the
* iref pin swings to vdd in mute and between selects and would otherwise kick the core and the replicas.
xpbuf buffer_mid vbp vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ one mirror unit, 10 uA
xpbufc buffer_gate vbpc buffer_mid vdd sg13_hv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ one cascode unit
xnbuf buffer_gate buffer_gate vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong inversion, long L for matching and low output conductance
xnbufo vboc buffer_gate vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ twice xnbuf, 20 uA into the output diode
xpout output_ref vbo vdd vdd sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ output diode, two mirror units
xpoutc vbo vboc output_ref vdd sg13_hv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ two cascode units
xroutc vbo vboc vss rppd w=1u l=96u $ 25 kohm, the same 0.5 V as xrcasc at twice the current
xcvbo vbo vdd cap_cmim w=82u l=82u $ 10 pF, holds the mirror gates while iref swings
xcvboc vboc vdd cap_cmim w=58u l=58u $ 5 pF, holds the cascode gates while iref swings

* Reference output, fixed half
xpfull full_mid vbo vdd vdd sg13_hv_pmos w=240u l=2u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u $ 20 mirror units, 0.2 mA
xpfullc iref vboc full_mid vdd sg13_hv_pmos w=240u l=0.5u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u $ 20 cascode units, hold the ratio with iref near 1.3 V

* Reference output, switched half
xphalf half_mid vbo vdd vdd sg13_hv_pmos w=240u l=2u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u $ 20 mirror units, 0.2 mA in the full range only
xphalfc iref half_gate half_mid vdd sg13_hv_pmos w=240u l=0.5u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u $ 20 cascode units, gate switched by the range

* Switch the range half
* Only the cascode gate is switched, to keep the switch charge off vbo.
xpsw_on half_gate rnghb vboc vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ passes vboc in the full range, gate load only
xpsw_off half_gate rngh vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls the cascode gate to vdd in the half range

* Input common mode
* The tail headroom is the drop on xrvcm. Half of its current comes from xrvcmflat, whose share
* is a resistor ratio and so does not rise with temperature as the replica current does.
xpvcm vcm_mid vbp vdd vdd sg13_hv_pmos w=120u l=2u ng=20 as=24.6p ad=22.8p ps=140.2u pd=127.6u $ 10 mirror units, 0.1 mA
xpvcmc vcm vbpc vcm_mid vdd sg13_hv_pmos w=120u l=0.5u ng=20 as=24.6p ad=22.8p ps=140.2u pd=127.6u $ 10 cascode units
xnvcm vcm vcm vcm_src vss sg13_hv_nmos w=11.25u l=0.45u ng=3 as=2.7p ad=2.7p ps=16.44u pd=16.44u $ input device replica at 9 uA/um
xrvcm vcm_src vss vss rppd w=1u l=8.8u $ 2.4 kohm, tail headroom 0.44 V at tt
xrvcmflat vdd vcm_src vss rppd w=1u l=126u $ 33 kohm, 86 uA of temperature-flat current
xcvcm vcm vss cap_cmim w=82u l=82u $ 10 pF, 8 ohm at 2 GHz

* Protective gate
* The divider holds vprot a tenth of the supply below vdd and the cascode reference an eighth of
* the supply below vprot. Both drops are ratios of like resistors, so they are temperature flat
* and shrink with the supply, where the stack has the least room.
xrdivtop vdd vprot vss rppd w=1u l=63u $ 0.1 of the divider, 16.4 kohm
xrdivcas vprot cas_tap vss rppd w=1u l=78.75u $ 0.125 of the divider
xrdivlow cas_tap vss vss rppd w=1u l=488.25u $ 0.775 of the divider, 20 uA from 3.3 V in total
xcvprot vprot vss cap_cmim w=82u l=82u $ 10 pF, 8 ohm at 2 GHz

* Cascode gate
* A replica of the protective device follows the reference and a cascode replica at the cell
* density sits on its source, so the cell cascode keeps the reference drop less the small
* difference in body effect at every corner and temperature.
xnrprot vdd cas_tap cas_ref vss sg13_hv_nmos w=4.725u l=0.45u ng=2 as=1.607p ad=0.8978p ps=10.81u pd=5.485u $ protective replica at the cell density, 85 uA
xnrcas vcas vcas cas_ref vss sg13_hv_nmos w=11.25u l=0.45u ng=4 as=2.981p ad=2.138p ps=18.995u pd=12.77u $ cascode replica at the cell density, 18 uA/um
xnsink cas_ref buffer_gate vss vss sg13_hv_nmos w=114u l=4u ng=12 as=24.51p ad=21.66p ps=88.76u pd=118.56u $ 28.5 times xnbuf, 285 uA for both replicas
xpvcas vcas_mid vbp vdd vdd sg13_hv_pmos w=240u l=2u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u $ 20 mirror units, 0.2 mA
xpvcasc vcas vbpc vcas_mid vdd sg13_hv_pmos w=240u l=0.5u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u $ 20 cascode units
xcvcas1 vcas vss cap_cmim w=116u l=116u $ 20 pF, holds vcas while a cascode gate and its decap are connected
xcvcas2 vcas vss cap_cmim w=116u l=116u $ as xcvcas1
xcvcas3 vcas vss cap_cmim w=116u l=116u $ as xcvcas1
xcvcas4 vcas vss cap_cmim w=116u l=116u $ as xcvcas1
xcvcas5 vcas vss cap_cmim w=116u l=116u $ as xcvcas1, together 100 pF, so the 9 pC that cell 14 takes dips vcas by about 0.1 V

.ends traga_bias
