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
* Each 16 um bottom device is a stack of two 8 um halves with one gate, to stay inside the
* model's fitted length.
xmd1b1 a1_stack d1 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 16 units against one output unit, moderate inversion for matching
xmd1b2 a1 d1 a1_stack vdd sg13_lv_pmos w=1u l=8u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ upper half of the stack
xmd1t d1 d1 a1 vdd sg13_lv_pmos w=4u l=4u ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 16x the bottom W/L
xmd2b1 a2_stack d2 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xmd1b1
xmd2b2 a2 d2 a2_stack vdd sg13_lv_pmos w=1u l=8u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xmd1b2
xmd2t d2 d2 a2 vdd sg13_lv_pmos w=4u l=4u ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xmd1t
xmo1b1 b1_stack d1 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sources i1/16
xmo1b2 b1 d1 b1_stack vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ upper half of the stack
xmo1t vint d1 b1 vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds b1 at the a1 level wherever vint sits
xmo2b1 b2_stack d2 vdd vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sources i2/16
xmo2b2 b2 d2 b2_stack vdd sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ upper half of the stack
xmo2t e2 d2 b2 vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xmo1t

* subtract at vint
* The gate area on e2 sets the loop's second pole, so it is kept to 40 um2 for 60 degrees of margin
* where the stage gain is highest (ss at 1.32 V and -20 C).
xmn31 f3_stack e2 vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom stack at 60 nA, 16 um in all, moderate inversion for matching
xmn32 f3 e2 f3_stack vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ upper half of the stack
xmn3c e2 e2 f3 vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ self-cascode, 16x the bottom W/L
xmn41 f4_stack e2 vss vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xmn31
xmn42 f4 e2 f4_stack vss sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xmn32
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
* The reference runs whether en is high or not, while the bench current flows, and vint is tied to
* it while en is low and until the timer below has run, so that the loop starts at balance.
xmk kp ibias vss vss sg13_lv_nmos w=0.8u l=4u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u $ 1 uA, a tenth of the 8u/4u bench diode
xmkp kp kp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA unit
xmkq vbal kp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA into the replica
xmir vbal vbal tr vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one finger of xmi2 at a third of its current, the same density
xrir tr vss vss rppd w=0.5u l=169u b=3 $ 350 kOhm, 0.35 V of tail headroom under the replica
xcbal vbal vss cap_cmim w=63u l=63u $ 6 pF, filters the noise of xrir above about 70 kHz, since vbal drives an injection gate
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum logic
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum logic

* boost the replica while the hold lasts
* With the bench current switched on together with en, vbal and the held vint both start from 0 V,
* and the 1 uA replica alone needs about 20 us to lift their 30 pF. A copy at 31 times the current,
* with the same density and drop, drives them until the hold ends and then leaves, so that vbal
* keeps its noise filter in operation. The copy has its own mirror, since 31 units on kp would slow
* the replica's own start.
* The mirror's gate is cut from ibias at the later threshold and then drained by a weak device,
* because cutting the copy's 31 uA at its drain kicked the bench-current node, which biases every
* block, by 10 mV. The join is a T gate whose middle rests on the injection tail, because a single
* gate with the idle copy at 0 V leaked 11 nA out of vbal at fast_hot.
xgp gb fed ibias vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.9u pd=0.9u $ narrowest, so that its channel charge barely kicks ibias
xgo gb starve vss vss sg13_lv_nmos w=0.15u l=4u as=0.05p ad=0.05p ps=0.9u pd=0.9u $ weak, drains the 0.7 pF gate in 50 to 300 ns
xmkb kpb gb vss vss sg13_lv_nmos w=24.8u l=4u ng=31 as=8.4p ad=8.4p ps=70.7u pd=70.7u $ 31 units of xmk
xmkpb kpb kpb vdd vdd sg13_lv_pmos w=62u l=4u ng=31 as=21.1p ad=21.1p ps=145u pd=145u $ 31 units of xmkp
xmqb vboost kpb vdd vdd sg13_lv_pmos w=62u l=4u ng=31 as=21.1p ad=21.1p ps=145u pd=145u $ 31 units of xmkq
xkpu kpb fed vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds the idle mirror off, since a floating kpb kept 7 of 50 operating points at slow_cold from converging
xmirb vboost vboost trb vss sg13_lv_nmos w=124u l=2u ng=31 as=42.2p ad=42.2p ps=269u pd=269u $ 31 fingers of xmir
xvbd vboost starve vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds the idle copy at 0 V, for the same reason
xrirb trb vss vss rppd w=1u l=43u $ 11.3 kOhm, a 31st of xrir, which puts the copy within 0.3 mV of the replica
xbtn vboost join vjoin vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ wide for 3 kOhm at slow_cold
xbtp vboost joinb vjoin vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ both halves, as for the hold gate
xbbn vjoin join vbal vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ matches xbtn
xbbp vjoin joinb vbal vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ matches xbtp
xbk vjoin joinb tc vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ the tail takes the leakage in common mode

* time the hold from the bench current
* The timer charges from the igm sink, which ref_bias runs from the bench current and only while en
* is high, so the hold ends a fixed time after both en and the bench current are present. The
* copy's join opens at the low threshold, with the hold, and its feed stops only at the high one,
* which the latched timer passes just after, because a feed that stops first drags vbal down
* through the copy's diode.
xmtc tm igm vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.25 uA, a quarter of an igm unit
xmtr tm enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ empties the timer while en is low
xct tm vss cap_cmim w=44.6u l=44.6u $ 3 pF, 4 us to the hold threshold
xtk tm hold tk vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ latches the timer high once the hold ends, so that no operating point rests on the 0.25 uA charge
xte tk enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ cuts the latch while en is low, since a latch that could hold tm against xmtr left the hold open
xhp hold tm vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak against xhn, for a threshold near 0.33 V
xhn hold tm vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ strong against xhp
xrp release hold vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ long, for edges of a few ns on the 8 um gates
xrn release hold vss vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long, as xrp
xep early tm vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ strong against xen, for a threshold near 0.64 V
xen early tm vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u $ weak against xep

* join the copy while en and hold are high
* The gates that drive the wide tie and join switches are long, for edges of a few nanoseconds.
xjp1 joinb en vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ long, as xrp
xjp2 joinb hold vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ long, as xrp
xjn1 joinb en join_stack vss sg13_lv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ long, as xrp
xjn2 join_stack hold vss vss sg13_lv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ long, as xrp
xjip join joinb vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ long, as xrp
xjin join joinb vss vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long, as xrp

* feed the copy while en and early are high
xsp1 starve en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum logic
xsp2 starve early vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum logic
xsn1 starve en starve_stack vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum logic
xsn2 starve_stack early vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum logic
xfip fed starve vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum logic
xfin fed starve vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ minimum logic

* hold vint at vbal
* Both halves of the gate are needed, because vbal sits near mid-supply, where either device alone
* is below threshold at slow_cold and gmin and leakage then pull vint to a rail.
xshp vint release vbal vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ on while hold is high; wide, because at 2 um it lagged vbal by 40 mV while the copy lifted both at slow_cold
xshn vint hold vbal vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ on while hold is high

* wiring
cwint vint vss 5f
cwbal vbal vss 5f
cwnb nb vss 8f
cwd d1 vss 3f
cwd2 d2 vss 3f
cwboost vboost vss 10f
cwjoin vjoin vss 5f
cwkpb kpb vss 5f
cwgb gb vss 3f
cwtm tm vss 3f
.ends offset_gm
