* Limiting cascade with rectifiers
.subckt cascade vdd vss inp inn vbn vbr isum s1p s1n s6p s6n

* head resistor shared by every stage load
xrhead vdd vtop vss rppd w=4u l=27u $ about 1.8 kOhm, stage outputs 0.45 V below vdd at 27 C so that the rectifier gates keep their margin at slow_cold

* input bias from a replica of the stage output level
xrcm vtop vcm vss rppd w=1u l=49.6u $ a stage load at half a stage 2 tail, so S1 sits at the common mode of a stage output
xmcm vcm vbn vss vss sg13_lv_nmos w=2u l=2u m=2 ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two stage units, 10 uA, half a stage 2 tail
xrbp vcm inp vss rppd w=0.5u l=100u $ about 50 kOhm, sets the input high-pass with the coupling caps in lowdex_core
xrbn vcm inn vss rppd w=0.5u l=100u $ about 50 kOhm

* limiting stages
xs1 vtop vss inp inn s1p s1n vbn lim_stage_in
xs2 vtop vss s1p s1n s2p s2n vbn lim_stage
xs3 vtop vss s2p s2n s3p s3n vbn lim_stage
xs4 vtop vss s3p s3n s4p s4n vbn lim_stage
xs5 vtop vss s4p s4n s5p s5n vbn lim_stage
xs6 vtop vss s5p s5n s6p s6n vbn lim_stage

* rectifiers on the input and every stage output
xr0 vss inp inn isum vbr vdd rectifier_in
xr1 vss s1p s1n isum vbr rectifier
xr2 vss s2p s2n isum vbr rectifier
xr3 vss s3p s3n isum vbr rectifier
xr4 vss s4p s4n isum vbr rectifier
xr5 vss s5p s5n isum vbr rectifier
xr6 vss s6p s6n isum vbr rectifier

* replica rectifier with tied inputs
xrrep vtop vrep vss rppd w=1u l=73u $ its own level at the stage common mode, so its large devices do not pull the input bias
xrep1 vss vrep vrep irep vbr rectifier $ five cells and one extra pair make eleven units, which puts the pedestal near -80 dBFS
xrep2 vss vrep vrep irep vbr rectifier
xrep3 vss vrep vrep irep vbr rectifier
xrep4 vss vrep vrep irep vbr rectifier
xrep5 vss vrep vrep irep vbr rectifier
xmxl vrep vrep tailx vss sg13_lv_nmos w=20u l=5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ extra pair drawn as one rectifier pair
xmxs irep vrep tailx vss sg13_lv_nmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u $ small, as in the cell
xmxt tailx vbr vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one rectifier unit

* replica current sourced into isum
xmpd irep irep vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=104u pd=83u $ the sum diode geometry, so the replica drains sit near the isum level
xmpo isum irep vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=104u pd=83u $ separate instance for mismatch

* wiring
cwtop vtop vss 20f
cwsum isum vss 25f
cwrep irep vss 10f
cwcm vcm vss 10f
cwrp vrep vss 10f
cwbn vbn vss 15f
cwbr vbr vss 15f
.ends cascade
