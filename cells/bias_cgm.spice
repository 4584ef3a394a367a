* Constant-gm stage bias
.subckt bias_cgm vdd vss en vbn iptat

* invert enable
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum logic
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum logic

* mirror core current
xp1 vn vp vdd vdd sg13_lv_pmos w=8u l=4u as=2.4p ad=2.4p ps=16.6u pd=16.6u $ long for output resistance at 1.08 V
xp2 vp vp vdd vdd sg13_lv_pmos w=8u l=4u as=2.4p ad=2.4p ps=16.6u pd=16.6u $ matches xp1

* set current with the weak-inversion pair, K = 4
xn1 vn vn vss vss sg13_lv_nmos w=40u l=2u as=12p ad=12p ps=80.6u pd=80.6u $ 0.125 uA/sq keeps gm/Id near 25 like the stage pairs
xn2a vp vn vs vss sg13_lv_nmos w=40u l=2u as=12p ad=12p ps=80.6u pd=80.6u $ one of four separate copies of xn1 for ratio matching
xn2b vp vn vs vss sg13_lv_nmos w=40u l=2u as=12p ad=12p ps=80.6u pd=80.6u
xn2c vp vn vs vss sg13_lv_nmos w=40u l=2u as=12p ad=12p ps=80.6u pd=80.6u
xn2d vp vn vs vss sg13_lv_nmos w=40u l=2u as=12p ad=12p ps=80.6u pd=80.6u
xrs vs vss vss rppd w=1u l=77u $ n Ut ln(4) / 2.5 uA

* bias one stage unit
xp3 vbn vp vdd vdd sg13_lv_pmos w=16u l=4u as=4.8p ad=4.8p ps=32.6u pd=32.6u $ twice xp2 gives 5 uA
xn3 vbn vbn vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ one stage unit

* sink ptat current from vg
xp4 vt vp vdd vdd sg13_lv_pmos w=0.46u l=4u as=0.14p ad=0.14p ps=1.5u pd=1.5u $ 0.18 uA at 27 C, sized from held-code runs at slow_cold and fast_hot
xn4 vt vt vss vss sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ long for matching with xn5
xn5 iptat vt vss vss sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drain near 0.35 V like xn4

* start the core
xs1 st enb vdd vdd sg13_lv_pmos w=0.3u l=30u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ weak pull-up, well below what xs2 sinks when running
xs2 st vbn vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ senses vbn, which stays near 0.4 V at every corner
xs3 vp st vss vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ strong enough to pull vp past the pmos threshold

* clamp gates when disabled
xoffp vp en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum, carries no dc current
xoffn vn enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum, carries no dc current
xofft vt enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum, carries no dc current
xoffb vbn enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum, carries no dc current
xoffs st enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum, carries no dc current

* add wiring loads
cwvp vp vss 5f
cwvn vn vss 5f
cwvbn vbn vss 20f
.ends
