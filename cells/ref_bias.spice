* Bench-current mirror and slope DAC
.subckt ref_bias vdd vss ibias en sl3 sl2 sl1 sl0 vbr ifix istr iamp igm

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
xfix ifix gp vdd vdd sg13_lv_pmos w=7.06u l=8u ng=4 as=2.1p ad=2.1p ps=16.5u pd=16.5u $ 1.97 uA, lowered with Iptat so that the tap stays mid-range at 27 C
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
xps ds ds vdd vdd sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ 4.6 to 7.0 uA of dac current at typical
xpv vbr ds vdd vdd sg13_lv_pmos w=2.29u l=4u as=0.687p ad=0.687p ps=5.18u pd=5.18u $ 0.68 uA a unit at code 0
xoffs ds en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum, carries no dc current

* set vbr with four rectifier units
xr vbr vbr vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.2p ad=1.2p ps=10.4u pd=10.4u $ four rectifier tail units
xoffr vbr enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum, carries no dc current

* add wiring loads
cwgn gn vss 10f
cwgp gp vss 5f
cwds ds vss 10f
cwvbr vbr vss 20f
.ends
