* Constant-gm stage bias
.subckt bias_cgm vdd vss en vbn iptat vstage

* invert enable
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum logic
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum logic

* mirror core current
* Every PMOS copy is a self-cascode on vp, so its bottom device sees the same few Ut of drain
* voltage as the diode's whatever its output node does.
xp2b p2 vp vdd vdd sg13_lv_pmos w=32u l=4u ng=4 as=8.5p ad=6.1p ps=49.7u pd=33.2u $ bottom of the diode, 2.6 uA, wide for weak inversion and a low saturation voltage
xp2t vp vp p2 vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=27.5p ad=24.5p ps=159u pd=138u $ 32x the bottom W/L, holds p2 a few Ut under vdd and needs little more
xp1b p1 vp vdd vdd sg13_lv_pmos w=32u l=4u ng=4 as=8.5p ad=6.1p ps=49.7u pd=33.2u $ matches xp2b
xp1t vn vp p1 vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=27.5p ad=24.5p ps=159u pd=138u $ matches xp2t

* set current with the weak-inversion pair, K = 4
* Both sides are self-cascodes with the same bottom, so the drain-induced shift of the bottoms
* cancels in the ratio instead of adding to the n Ut ln(4) across xrs.
xn1b n1 vn vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ 0.125 uA/sq keeps gm/Id near 25 like the stage pairs
xn1t vn vn n1 vss sg13_lv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=187u pd=166u $ 4x the bottom W/L
xn2ab n2a vn vs vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ one of four separate copies of xn1b for ratio matching
xn2at c2 vn n2a vss sg13_lv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=187u pd=166u
xn2bb n2b vn vs vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xn2bt c2 vn n2b vss sg13_lv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=187u pd=166u
xn2cb n2c vn vs vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xn2ct c2 vn n2c vss sg13_lv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=187u pd=166u
xn2db n2d vn vs vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xn2dt c2 vn n2d vss sg13_lv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=187u pd=166u
xc2 vp vbn c2 vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ holds the pair's drains near 0.2 V, since vbn is flat with supply
xrs vs vss vss rppd w=1u l=62u $ n Ut ln(4) / 2.6 uA

* copy one stage unit to the tail reference
xp3b p3 vp vdd vdd sg13_lv_pmos w=64u l=4u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u $ twice xp2b gives 5 uA
xp3t h vp p3 vdd sg13_lv_pmos w=256u l=0.5u ng=32 as=53p ad=50p ps=302u pd=282u $ twice xp2t

* replica of a stage output level
* A copy of the core current through rppd drops as much below vdd as the head and a stage load,
* so vstage follows vdd and temperature as the stage common mode does.
xpr vstage vdd vss rppd w=0.5u l=173u $ 90 kOhm at 5 uA, 0.45 V like the head and half a load
xnrb nr vn vss vss sg13_lv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=104u pd=83u $ twice xn1b, 5 uA
xnrt vstage vn nr vss sg13_lv_nmos w=320u l=2u ng=32 as=64p ad=61p ps=360u pd=330u $ twice xn1t

* hold the unit at the tail voltage
* xq copies one side of a stage pair at half its current, so xn3 drains at the stage tail level.
* The loop trims vbn until xn3 sinks what xp3 sources, and it holds h one VSG of xs under vdd, so
* xq sees the drain voltage of a pair side and xp3 a fixed one whatever the supply. xdv sets vbn
* close to its final level, so the loop only trims it, and ch makes h the dominant pole.
xq d3 vstage h vss sg13_lv_nmos w=40u l=0.3u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ half a stage 2 pair side at half its current
xn3 d3 vbn vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ one stage unit, as a tail device
xs m h vdd vdd sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ about 0.45 V of vsg at 1.25 uA
xm1 m m vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ long, low gm keeps the loop's crossing low
xm2 vbn m vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ matches xm1
xpub pu vp vdd vdd sg13_lv_pmos w=76.8u l=4u ng=8 as=17.5p ad=14.6p ps=100u pd=80u $ 2.4x xp2b, 6.25 uA into vbn
xput vbn vp pu vdd sg13_lv_pmos w=307u l=0.5u ng=32 as=64p ad=61p ps=360u pd=330u $ 2.4x xp2t
xdv vbn vbn vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ one stage unit at about 5 uA
xch h vss cap_cmim w=35u l=35u $ about 1.8 pF, crossing near 2.5 MHz

* sink the temperature correction from vg
* A PTAT copy of the core is sunk and a larger VGS/R current is sourced, so the net current falls
* with temperature at the sum of both slopes. The VGS/R share carries most of it, because its size
* holds over process where the core's TC does not. The 0.5 uA that it leaves at 27 C comes back from
* Ifix, and since both halves scale as 1/R it moves the untrimmed intercept at the rppd corners by
* about 1 dB.
xp4b p4 vp vdd vdd sg13_lv_pmos w=1.8u l=4u as=0.54p ad=0.54p ps=4.4u pd=4.4u $ 0.18 uA PTAT at 27 C
xp4t vt vp p4 vdd sg13_lv_pmos w=7.2u l=0.5u as=2.16p ad=2.16p ps=15.4u pd=15.4u
xn4b n4 vt vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ self-cascode, so xn5b copies at the same few Ut of drain
xn4t vt vt n4 vss sg13_lv_nmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u $ 32x the bottom W/L
xn5b n5 vt vss vss sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ matches xn4b
xn5t iptat vt n5 vss sg13_lv_nmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u $ shields xn5b from vg, which follows vref

* source a VGS/R current into vg
* xg2 holds the VGS of xg1 across xrc, and xg1 runs at a fixed share of the core current.
xp6b p6 vp vdd vdd sg13_lv_pmos w=6.4u l=4u as=1.92p ad=1.92p ps=13.4u pd=13.4u $ 0.5 uA into xg1
xp6t gb vp p6 vdd sg13_lv_pmos w=25.6u l=0.5u ng=3 as=6.1p ad=5.1p ps=38.7u pd=27.4u
xg1 gb ga vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ moderate inversion, so its VGS falls about 1.2 mV/K
xg2 gc gb ga vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ carries the resistor current
xrc ga vss vss rppd w=0.5u l=365u $ 190 kOhm, 2 uA at 0.38 V
xp7b p7 gc vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u $ low vsg leaves xg2 its drain voltage at slow_cold
xp7t gc gc p7 vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=8.5p ad=6.1p ps=49.7u pd=33.2u
xp8b p8 gc vdd vdd sg13_lv_pmos w=8.08u l=2u as=2.42p ad=2.42p ps=17.2u pd=17.2u $ half of xg2, 0.7 uA into vg at 27 C
xp8t iptat gc p8 vdd sg13_lv_pmos w=16.2u l=0.5u ng=2 as=4.86p ad=4.86p ps=33.2u pd=33.2u

* start the core
xs1a st enb s1a vdd sg13_lv_pmos w=0.3u l=10u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ weak pull-up as three 10 um sections, well below what xs2 sinks when running
xs1b s1a enb s1b vdd sg13_lv_pmos w=0.3u l=10u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs1c s1b enb vdd vdd sg13_lv_pmos w=0.3u l=10u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs2 st vbn vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ senses vbn, which stays near 0.4 V at every corner
xs3 vp st vss vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ strong enough to pull vp past the pmos threshold

* clamp gates when disabled
xoffp vp en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum, carries no dc current
xoffn vn enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum, carries no dc current
xofft vt enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum, carries no dc current
xoffg gb enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum, carries no dc current
xoffc gc en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum, carries no dc current
xoffb vbn enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum, carries no dc current
xoffh h en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum, keeps xs off when disabled
xoffs st enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum, carries no dc current

* add wiring loads
cwvp vp vss 5f
cwvn vn vss 5f
cwh h vss 5f
cwvbn vbn vss 20f
.ends
