* Traga bias

.subckt traga_bias vdd vss rngh rnghb muteh muteb iref vcas vprot vcm

* Constant-gm core
* xn1 is one finger of a top-cell input device at its current per um, so the loop holds
* that finger's gm at a fixed multiple of 1/R and its current rises as the mobility falls.
xn1 vbn vbn vss vss sg13_hv_nmos w=3.08u l=0.45u ng=1 as=1.047p ad=1.047p ps=6.84u pd=6.84u $ one input finger, 28 uA at 9 uA/um
xn1s vcn vcn vbn vss sg13_hv_nmos w=3.08u l=0.45u ng=1 as=1.047p ad=1.047p ps=6.84u pd=6.84u $ stacked diode, biases xn2c
xn2 core_drain vbn core_src vss sg13_hv_nmos w=12.32u l=0.45u ng=4 as=3.265p ad=2.341p ps=20.6u pd=13.84u $ four fingers, a quarter of the density
xn2c vbpc vcn core_drain vss sg13_hv_nmos w=3.08u l=0.45u ng=1 as=1.047p ad=1.047p ps=6.84u pd=6.84u $ holds the drain of xn2 near vbn, so DIBL does not flatten the current's rise
xrcore core_src vss vss rppd w=1u l=14.5u $ sets the core current
xp1 mirror_ref vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ core mirror, 28 uA
xp1c vbp vbpc mirror_ref vdd sg13_hv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ core cascode
xrcasc vbp vbpc vss rppd w=1u l=69u $ 0.5 V at 28 uA sets the mirror source-drain voltage under every cascode
xp2 mirror_core vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ core mirror feeding xn1
xp2c vcn vbpc mirror_core vdd sg13_hv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ core cascode feeding xn1

* Start-up
* The pull-up stack draws about 0.5 uA for good. Once the core runs, xnsense holds kick low and xnkick is reverse biased.
xpkick1 kick_a vss vdd vdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak always-on pull-up, first of three in series
xpkick2 kick_b vss kick_a vdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, second
xpkick3 kick vss kick_b vdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, third
xnsense kick vbn vss vss sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ sinks several uA once started, several times the pull-up at every corner
xnkick vbpc kick vbn vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls the PMOS gates down and lifts vbn while the core is off

* Tail reference
* The constant-gm share from xpbuf and the flat share from xpflat add in xnbuf. xnflat copies
* vbn onto xrflat (its Vgs matches xn1s at the core's density), so the flat share is about
* vbn over a resistor: independent of the supply and rising only about a tenth from -40 to
* 105 C. The flat share is 0.49 of the sum, not 0.4, because the slow tail at -40 C sets
* the compression point. A larger share would push the slow gain drift past 1.5 dB.
xpbuf buffer_mid vbp vdd vdd sg13_hv_pmos w=27.78u l=2u ng=4 as=7.362p ad=5.278p ps=43.79u pd=29.3u $ the constant-gm share, 0.51 of the sum at 27 C
xpbufc buffer_gate vbpc buffer_mid vdd sg13_hv_pmos w=27.78u l=0.5u ng=4 as=7.362p ad=5.278p ps=43.79u pd=29.3u $ core cascode unit
xnflat flat_ref vcn flat_src vss sg13_hv_nmos w=3.08u l=0.45u ng=1 as=1.047p ad=1.047p ps=6.84u pd=6.84u $ as xn1s
xrflat flat_src vss vss rppd w=1u l=117u $ vbn over 30 kohm, 28 uA
xpflatd flat_ref flat_ref vdd vdd sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ flat share diode
xpflat buffer_gate flat_ref vdd vdd sg13_hv_pmos w=26.19u l=2u ng=2 as=8.905p ad=4.976p ps=53.74u pd=26.95u $ the flat share into the sum, 0.49 of it at 27 C
xnbuf buffer_gate buffer_gate vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ sum diode, long L for matching and low output conductance
xnbufo vboc buffer_gate vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ the sum into the output diode
xpout output_ref vbo vdd vdd sg13_hv_pmos w=44.9u l=2u ng=8 as=10.21p ad=8.531p ps=59.765u pd=47.94u $ output diode
xpoutc vbo vboc output_ref vdd sg13_hv_pmos w=44.9u l=0.5u ng=8 as=10.21p ad=8.531p ps=59.765u pd=47.94u $ output cascode
xroutc vbo vboc vss rppd w=1u l=40u $ the same 0.5 V as xrcasc
xcvbo vbo vdd cap_cmim w=75u l=75u $ holds the mirror gates while iref moves
xcvboc vboc vdd cap_cmim w=58u l=58u $ holds the cascode gates while iref moves

* Reference output, fixed half
xpfull full_mid vbo vdd vdd sg13_hv_pmos w=240u l=2u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u $ five output diodes, about 0.25 mA at tt
xpfullc iref vboc full_mid vdd sg13_hv_pmos w=240u l=0.5u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u $ holds the ratio with iref near 1 V

* Reference output, steered half
xphalf half_mid vbo vdd vdd sg13_hv_pmos w=240u l=2u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u $ five output diodes, about 0.25 mA at tt, into iref in the full range only
xphalfc half_out vboc half_mid vdd sg13_hv_pmos w=240u l=0.5u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u $ as xpfullc

* Steer the range half
* The half runs in both ranges, and the range steers only its drain, to iref or to a diode
* near iref's voltage. Switching the cascode gate instead put about 0.5 pC on vboc and swung
* the half's source under vbo, and iref was still 1% low 250 ns later. Steering costs
* 0.25 mA in the half range. The range shifter holds rngh and rnghb low together during its
* edges, so both switches conduct then and the cascode's drain never floats.
xnsteer_iref half_out steer_iref_gate iref vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ passes the half to iref unless rnghb is high, rated length
xnsteer_dump half_out steer_dump_gate dump vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ passes the half to xndump unless rngh is high, rated length
xndump dump dump vss vss sg13_hv_nmos w=25u l=0.45u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u $ takes the half at about the top cell diode's density, so dump sits near iref
xpinv_iref steer_iref_gate rnghb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ turns xnsteer_iref on unless rnghb is high, rated length
xninv_iref steer_iref_gate rnghb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns xnsteer_iref off while rnghb is high, rated length
xpinv_dump steer_dump_gate rngh vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ turns xnsteer_dump on unless rngh is high, rated length
xninv_dump steer_dump_gate rngh vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns xnsteer_dump off while rngh is high, rated length

* Mute dummy
* In mute no cell steers iref, so xmute passes it to a copy of the top cell's mirror diode.
* xmute turns on before the last steering switch turns off, as the selects do.
xmute iref muteh dummy_gate vss sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ the steering switch, rated length
xmuteoff dummy_gate muteb vss vss sg13_hv_nmos w=4u l=0.6u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ holds the dummy off, rated length
xdummy dummy_gate dummy_gate vss vss sg13_hv_nmos w=45u l=0.45u ng=18 as=9.3p ad=8.55p ps=57.44u pd=51.84u $ the top cell's diode

* Input common mode
* The replica runs at the input's current per um, and the tail headroom is the drop on xrvcm.
* Half of that drop comes from the sum of the shares and half from the flat share alone, so
* the headroom grows with the tail's Vdsat but less than the tail current does.
xpvcm vcm_mid vbo vdd vdd sg13_hv_pmos w=53.0u l=2u ng=8 as=12.06p ad=10.07p ps=69.89u pd=56.04u $ 55 uA of the sum
xpvcmc vcm_gate vboc vcm_mid vdd sg13_hv_pmos w=53.0u l=0.5u ng=8 as=12.06p ad=10.07p ps=69.89u pd=56.04u $ cascode
xnvlev vcm_gate vcm_gate vcm_ref vss sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ level shift at the density of xnvfol
xnvcm vcm_ref vcm_ref vcm_src vss sg13_hv_nmos w=7.7u l=0.45u ng=2 as=2.618p ad=1.463p ps=16.76u pd=8.46u $ two input fingers at the input's current per um
xnvfol vdd vcm_gate vcm vss sg13_hv_nmos w=58u l=0.45u ng=15 as=11.6p ad=11.6p ps=67.867u pd=67.867u $ follower at the density of xnvlev, so vcm sits on vcm_ref
xnvfsink vcm buffer_gate vss vss sg13_hv_nmos w=34.5u l=4u ng=8 as=7.849p ad=6.555p ps=46.765u pd=37.54u $ 200 uA of the sum, so the follower refills vcm within a few ns after a deselected tail joins it
xpvcmflat vcm_src flat_ref vdd vdd sg13_hv_pmos w=61.5u l=2u ng=8 as=13.99p ad=11.69p ps=80.515u pd=64.54u $ 53 uA of the flat share
xrvcm vcm_src vss vss rppd w=1u l=13.6u $ 3.5 kohm, tail headroom about 0.38 V at tt
xcvcm vcm vss cap_cmim w=75u l=75u $ 8.4 pF

* Protective gate
* VPROT sits at 0.95 VDD rather than 0.9 VDD. At ss, 105 C, 3.0 V with bcs resistors the top
* cells' input pairs kept only 0.43 V of Vds at 32 mA, and the top two steps came out short.
xrdivtop vdd vprot vss rppd w=1u l=31.5u $ 0.05 of the divider, 0.15 V more for the stack at 3.0 V
xrdivlow vprot vss vss rppd w=1u l=598.5u $ 0.95 of the divider, 20 uA from 3.3 V in total
xcvprot vprot vss cap_cmim w=75u l=75u $ 8.4 pF

* Cascode reference
* A second divider sits 0.085 VDD below vprot, and xnsink pulls a copy of the tail's sum
* through its Thevenin resistance, so the reference sits below vprot by a drop that follows
* the cascode's Vdsat, plus a fixed margin.
xrcastop vdd cas_tap vss rppd w=1u l=109.8u $ 0.135 of the divider, moved up with vprot; 95 squares of Thevenin resistance as before, so the cascode keeps 0.1 V over Vdsat at ff, 105 C, 3.0 V with bcs resistors
xrcaslow cas_tap vss vss rppd w=1u l=703.5u $ 0.865 of the divider
xncastrack cas_tap vcn cas_src vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ at the density of xnflat
xrcastrack cas_src vss vss rppd w=1u l=401u $ about vbn over 103 kohm

* Cascode gate
* A replica of the protective device follows the reference and a cascode replica at the cell
* density sits on its source, so the cell cascode keeps the reference drop less the small
* difference in body effect at every corner and temperature. Each selected cell takes the
* charge of its cascode gate from vcas, about 6 pC for cell 14 by its gate area, so the
* replica runs at three times the current that its tracking needs, which shortens the
* recovery of vcas: the gain 30 ns after leaving mute then lies within 0.2 dB of its
* settled value at ss, 105 C, 3.0 V with bcs resistors (0.1995 dB), where it was 0.24 dB.
xnrprot vdd cas_tap cas_ref vss sg13_hv_nmos w=12u l=0.45u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u $ three cell fingers at the protective density, 216 uA
xnrcas vcas vcas cas_ref vss sg13_hv_nmos w=48u l=0.45u ng=12 as=12.72p ad=9.12p ps=78.36u pd=52.56u $ twelve cell fingers at the cascode density, 430 uA, a vcas time constant near 7 ns with the 50 pF by estimate
xnsink cas_ref buffer_gate vss vss sg13_hv_nmos w=110.7u l=4u ng=30 as=24.35p ad=21.03p ps=146u pd=122.1u $ both replicas
xpvcas vcas_mid vbo vdd vdd sg13_hv_pmos w=412.5u l=2u ng=60 as=84.57p ad=78.36p ps=478.5u pd=435.3u $ cascode replica current
xpvcasc vcas vboc vcas_mid vdd sg13_hv_pmos w=412.5u l=0.5u ng=60 as=84.57p ad=78.36p ps=478.5u pd=435.3u $ cascode
xcvcas1 vcas vss cap_cmim w=75u l=75u $ 8.4 pF
xcvcas2 vcas vss cap_cmim w=75u l=75u $ as xcvcas1
xcvcas3 vcas vss cap_cmim w=75u l=75u $ as xcvcas1
xcvcas4 vcas vss cap_cmim w=75u l=75u $ as xcvcas1
xcvcas5 vcas vss cap_cmim w=75u l=75u $ as xcvcas1
xcvcas6 vcas vss cap_cmim w=75u l=75u $ as xcvcas1

.ends traga_bias
