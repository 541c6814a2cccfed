* Traga input coupling and termination

.subckt traga_input rfin_p rfin_n gp gn vcm vss

* coupling, about 16 pF a side
xcp1 rfin_p gp cap_cmim w=60u l=60u  $ three plates keep Xc near 5 ohm at 2 GHz against the 25 ohm source
xcp2 rfin_p gp cap_cmim w=60u l=60u  $ as xcp1
xcp3 rfin_p gp cap_cmim w=60u l=60u  $ as xcp1
xcn1 rfin_n gn cap_cmim w=60u l=60u  $ as xcp1
xcn2 rfin_n gn cap_cmim w=60u l=60u  $ as xcp1
xcn3 rfin_n gn cap_cmim w=60u l=60u  $ as xcp1

* termination, 2 x 100 ohm to vcm
* rppd, not rsil, because rsil's +3100 ppm/K would move the input divider by about 2 dB over temperature.
xrp gp vcm vss rppd w=10u l=3.55u b=0  $ 100 ohm with both heads, wide to carry the top-code swing
xrn gn vcm vss rppd w=10u l=3.55u b=0  $ as xrp

* vcm decoupling
xcvcm1 vcm vss cap_cmim w=60u l=60u  $ holds the termination's centre at AC ground
xcvcm2 vcm vss cap_cmim w=60u l=60u  $ as xcvcm1

.ends traga_input
