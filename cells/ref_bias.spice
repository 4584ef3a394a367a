* Bench-current mirror and slope DAC
.subckt ref_bias vdd vss ibias en sl3 sl2 sl1 sl0 vbr ifix istr iamp igm vstage

* invert enable
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum logic
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum logic

* take the bench current
* The diode stays connected when disabled, so that the bench source always has a load, and only the gate line is cut.
xnd ibias ibias vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.4p ad=2.4p ps=18.4u pd=18.4u $ four 2.5 uA units in one, the same unit as every sink
xpass gn en ibias vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum, no dc current
xoffg gn enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum, carries no dc current

* sink op-amp and offset-loop bias
xamp iamp gn vss vss sg13_lv_nmos w=4u l=4u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u $ 5 uA, two units
xgm igm gn vss vss sg13_lv_nmos w=2u l=5u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 2 uA, full width holds the ratio at the process corners

* source string and pedestal currents from one 5/9 uA pmos unit, so that istr and ifix track
xnp gp gn vss vss sg13_lv_nmos w=4u l=4.3u ng=2 as=1.2p ad=1.2p ps=9.2u pd=9.2u $ two units, longer than the diode to offset its higher drain voltage
xpd gp gp vdd vdd sg13_lv_pmos w=18u l=8u ng=9 as=5.4p ad=5.4p ps=41.4u pd=41.4u $ nine units take 5 uA, long for output resistance
xstr istr gp vdd vdd sg13_lv_pmos w=36u l=8u ng=18 as=10.8p ad=10.8p ps=82.8u pd=82.8u $ 18 units give 10 uA
xfix ifix gp vdd vdd sg13_lv_pmos w=6.09u l=8u ng=4 as=1.83p ad=1.83p ps=14.5u pd=14.5u $ 1.74 uA, so that Rf Ifix and Vref cancel with supply as well as with the rppd corner
xsk ifix gn vss vss sg13_lv_nmos w=0.87u l=10u as=0.26p ad=0.26p ps=2.3u pd=2.3u $ 0.44 uA back from the pedestal, for the temperature correction's share at 27 C; its drain sits near the bench diode's
xoffp gp en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum, carries no dc current

* scale the rectifier unit with the slope code
* Every DAC device is a stack of two 10 um halves with one gate, to stay inside the model's fitted
* length. The stack carries about 11 percent less than the single 20 um device that the model gave
* outside its range, so each finger is 0.565 um wide, which restores the DAC current at typical.
xbase1 base_stack gn vss vss sg13_lv_nmos w=15.82u l=10u ng=28 as=4.76p ad=4.76p ps=48.4u pd=48.4u $ 28 units rather than 30 offset the mirror compression at high codes
xbase2 ds gn base_stack vss sg13_lv_nmos w=15.82u l=10u ng=28 as=4.76p ad=4.76p ps=48.4u pd=48.4u $ upper half of the stack
xu01 u0_stack gn vss vss sg13_lv_nmos w=0.565u l=10u as=0.17p ad=0.17p ps=1.73u pd=1.73u $ one unit; each bit is one device of its units, so its mismatch scales with its area
xu02 db0 gn u0_stack vss sg13_lv_nmos w=0.565u l=10u as=0.17p ad=0.17p ps=1.73u pd=1.73u $ upper half of the stack
xsw0 ds sl0 db0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum, in series with a current source
xu11 u1_stack gn vss vss sg13_lv_nmos w=1.13u l=10u ng=2 as=0.34p ad=0.34p ps=3.46u pd=3.46u $ two units
xu12 db1 gn u1_stack vss sg13_lv_nmos w=1.13u l=10u ng=2 as=0.34p ad=0.34p ps=3.46u pd=3.46u $ upper half of the stack
xsw1 ds sl1 db1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xu21 u2_stack gn vss vss sg13_lv_nmos w=2.26u l=10u ng=4 as=0.68p ad=0.68p ps=6.92u pd=6.92u $ four units
xu22 db2 gn u2_stack vss sg13_lv_nmos w=2.26u l=10u ng=4 as=0.68p ad=0.68p ps=6.92u pd=6.92u $ upper half of the stack
xsw2 ds sl2 db2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xu31 u3_stack gn vss vss sg13_lv_nmos w=4.52u l=10u ng=8 as=1.36p ad=1.36p ps=13.8u pd=13.8u $ eight units
xu32 db3 gn u3_stack vss sg13_lv_nmos w=4.52u l=10u ng=8 as=1.36p ad=1.36p ps=13.8u pd=13.8u $ upper half of the stack
xsw3 ds sl3 db3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xps dsp dsp vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u $ 4.6 to 7.0 uA of dac current at typical, wide for a low saturation voltage
xpv er dsp vdd vdd sg13_lv_pmos w=9.16u l=4u as=2.75p ad=2.75p ps=19.3u pd=19.3u $ 0.68 uA a unit at code 0, wide so that it holds its current at 0.25 V across it
xoffs dsp en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum, carries no dc current

* hold the dac drains
* The dac sum node would follow vdd one VSG below it, and even at L = 20 um the units' current
* then moves about 10%/V, so xdc holds it one VGS under er, which is flat with supply.
xdc dsp er ds vss sg13_lv_nmos w=20u l=1u ng=2 as=5.4p ad=5.4p ps=42.6u pd=42.6u $ weak inversion, so dsp needs little above ds at slow_cold

* start the dac loop
* xdc conducts only once er is up, and er comes from the dac through xdc, so a weak pull-up opens
* xsc around xdc until vbr rises after en.
xsu1 st enb sx1 vdd sg13_lv_pmos w=0.3u l=10u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ weak pull-up as three 10 um sections
xsu2 sx1 enb sx2 vdd sg13_lv_pmos w=0.3u l=10u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsu3 sx2 enb vdd vdd sg13_lv_pmos w=0.3u l=10u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsb st vbr vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ senses vbr, over 0.28 V at every corner once running
xsc dsp st ds vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ passes the dac current until vbr is up

* set vbr with four rectifier units held at the rectifier tail voltage
* xqr copies the two devices of a rectifier pair at four units, so xr drains where the rectifier
* tails do and follows them with vdd. xfr shifts er down to vbr, and xcr keeps that loop's crossing
* under the pole of the tail gates on vbr.
xqr dr vstage er vss sg13_lv_nmos w=25u l=5u ng=3 as=5.8p ad=4.2p ps=35u pd=22.8u $ a rectifier pair at four times its density, so dr sits about 50 mV under the rectifier tails and its gate charge, which vstage swings at enable, stays small against er
xr dr vbr vss vss sg13_lv_nmos w=3.54u l=4u ng=4 as=1.06p ad=1.06p ps=9.8u pd=9.8u $ four rectifier tail units, 12% narrow, which sets the slope at mid code near 9.8 mV/dB
xfr vdd er vbr vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ follower, narrow so that er leaves xqr its drain voltage at ff and 85 C
xfrb vbr gn vss vss sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ half a 2.5 uA unit through the follower
xcr er vss cap_cmim w=30u l=30u $ about 1.3 pF
xoffr vbr enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum, carries no dc current
xoffe er enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum, carries no dc current
xofft st enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum, carries no dc current

* add wiring loads
cwgn gn vss 10f
cwgp gp vss 5f
cwds ds vss 10f
cwdsp dsp vss 5f
cwvbr vbr vss 20f
.ends
