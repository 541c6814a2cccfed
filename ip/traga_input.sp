* Traga input coupling and termination

.subckt traga_input rfin_p rfin_n gp gn vcm vss

* coupling, about 16 pF a side
* The top plate faces the gate so that the Metal5 bottom plate, with its capacitance to the
* substrate, loads the 25 ohm source rather than the gate line.
xcp1 gp rfin_p cap_cmim w=60u l=60u  $ three plates keep Xc near 5 ohm at 2 GHz against the 25 ohm source
xcp2 gp rfin_p cap_cmim w=60u l=60u  $ as xcp1
xcp3 gp rfin_p cap_cmim w=60u l=60u  $ as xcp1
xcn1 gn rfin_n cap_cmim w=60u l=60u  $ as xcp1
xcn2 gn rfin_n cap_cmim w=60u l=60u  $ as xcp1
xcn3 gn rfin_n cap_cmim w=60u l=60u  $ as xcp1

* termination, 2 x 100 ohm to vcm
* rppd, not rsil, because rsil's +3100 ppm/K would move the input divider by about 2 dB over temperature.
xrp gp vcm vss rppd w=10u l=3.55u b=0  $ 100 ohm with both heads, wide to carry the top-code swing
xrn gn vcm vss rppd w=10u l=3.55u b=0  $ as xrp

* vcm decoupling
xcvcm1 vcm vss cap_cmim w=60u l=60u  $ holds the termination's centre at AC ground
xcvcm2 vcm vss cap_cmim w=60u l=60u  $ as xcvcm1

* bottom plates and wiring, estimated until the input is drawn
* A plate is 61.2 um square with the 0.6 um Metal5 enclosure of the MIM: 3745 um2 at
* 7.136 aF/um2 and 245 um of edge at 27.5 aF/um to the substrate, 33.5 fF each.
xwplatep rfin_p vss cparasitic c=100f  $ three bottom plates
xwplaten rfin_n vss cparasitic c=100f  $ as xwplatep
* About 150 um of 2 um TopMetal1 from the top plates past the termination to the pin, at
* 5.65 aF/um2 and 37.4 aF/um of edge, with the vias and the resistor heads.
xwgatep gp vss cparasitic c=15f  $ top plates to the gate pin
xwgaten gn vss cparasitic c=15f  $ as xwgatep
xwsourcep rfin_p vss cparasitic c=15f  $ pad side to the bottom plates
xwsourcen rfin_n vss cparasitic c=15f  $ as xwsourcep

.ends traga_input
