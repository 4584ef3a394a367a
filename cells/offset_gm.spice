* Offset integrator and injection
.subckt offset_gm vdd vss senp senn injp injn igm en ibias

* From the S1 injection current to the S6 output the cascade gives about 8 MOhm. The injection
* pair steers up to 3 uA a side into S1, against a cascade offset of about 0.4 uA at one sigma.
* Its gates sit at vbal, 0.55 to 0.67 V over the corners, between the tail headroom at slow_cold
* and the S1 drains at fast_hot, and the self-cascode divider lets vint move there freely. A
* divider error appears as offset at S6, scaled by the sense degeneration.

* bias from the igm sink
xmb1 igm igm vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two 1 uA units take the 2 uA from igm
xmb2 igm igm vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ second unit
xmbc nb igm vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, 1 uA into the NMOS reference
xmnb nb nb vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NMOS unit for every 1 uA tail

* sense pair
xms1 d1 senp s1 vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm about 25 uS at 1 uA, small beside the degeneration
xms2 d2 senn s2 vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xms1
xrs s1 s2 vss rppd w=0.5u l=195u b=3 $ 400 kOhm, pair Gm about 2 uS, linear over about 0.5 V differential
xmt1 s1 nb vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA unit
xmt2 s2 nb vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA unit

* divide by 16 in PMOS self-cascodes
xmd1b a1 d1 vdd vdd sg13_lv_pmos w=1u l=16u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 16 units against one output unit, moderate inversion for matching
xmd1t d1 d1 a1 vdd sg13_lv_pmos w=4u l=4u ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 16x the bottom W/L
xmd2b a2 d2 vdd vdd sg13_lv_pmos w=1u l=16u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xmd1b
xmd2t d2 d2 a2 vdd sg13_lv_pmos w=4u l=4u ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xmd1t
xmo1b b1 d1 vdd vdd sg13_lv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sources i1/16
xmo1t vint d1 b1 vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds b1 at the a1 level wherever vint sits
xmo2b b2 d2 vdd vdd sg13_lv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sources i2/16
xmo2t e2 d2 b2 vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xmo1t

* subtract at vint
* The gate area on e2 sets the loop's second pole, so it is kept to 40 um2 for 60 degrees of margin
* where the stage gain is highest (ss at 1.32 V and -20 C).
xmn3 f3 e2 vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom device at 60 nA, moderate inversion for matching
xmn3c e2 e2 f3 vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ self-cascode, 16x the bottom W/L
xmn4 f4 e2 vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xmn3
xmn4c vint e2 f4 vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ shields xmn4 from vint

* integrating capacitor
xci vint vss cap_cmim w=126.5u l=126.5u $ 24 pF, crossover near 90 kHz

* injection pair
xmi1 injp vint t1 vss sg13_lv_nmos w=12u l=2u ng=3 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ sinks more from injp as vint rises, weak inversion at 3 uA
xmi2 injn vbal t2 vss sg13_lv_nmos w=12u l=2u ng=3 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ matches xmi1
xri1 t1 tc vss rppd w=0.5u l=48.5u $ 25 kOhm, half of the 50 kOhm degeneration, Gm about 13 uS
xri2 t2 tc vss rppd w=0.5u l=48.5u $ matches xri1
xmti tc nb vss vss sg13_lv_nmos w=2u l=4u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ six 1 uA units in one tail, whose noise then reaches S1 in common mode only

* set the balance level from the bench current
* The reference runs whether en is high or not, because the bench-current diode is always biased,
* and vint is tied to it while en is low so that the loop starts at balance when en rises.
xmk kp ibias vss vss sg13_lv_nmos w=0.8u l=4u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u $ 1 uA, a tenth of the 8u/4u bench diode
xmkp kp kp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA unit
xmkq vbal kp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA into the replica
xmir vbal vbal tr vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one finger of xmi2 at a third of its current, the same density
xrir tr vss vss rppd w=0.5u l=169u b=3 $ 350 kOhm, 0.35 V of tail headroom under the replica
xcbal vbal vss cap_cmim w=63u l=63u $ 6 pF, filters the noise of xrir above about 70 kHz, since vbal drives an injection gate
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum logic
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum logic
* Both halves of the gate are needed, because vbal sits near mid-supply, where either device alone
* is below threshold at slow_cold and gmin and leakage then pull vint to a rail.
xshp vint en vbal vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ on while en is low
xshn vint enb vbal vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ on while en is low

* wiring
cwint vint vss 5f
cwbal vbal vss 5f
cwnb nb vss 8f
cwd d1 vss 3f
cwd2 d2 vss 3f
.ends offset_gm
