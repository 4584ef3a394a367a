* Rectifier sum mirror
.subckt sum_mirror vdd vss isum vg

* PMOS diode and copy
xp1 isum isum vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=104u pd=83u $ W/L 40 in 10 um fingers keeps vsg near 0.36 V at 5 uA, so the rectifier drains stay high
xp2 b isum vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=104u pd=83u $ matches xp1, separate instance for mismatch

* xp3 holds b one vsg over node a, not under vdd, so xp2's source-drain voltage follows the supply
* (0.19 V at 0 dBFS at slow_cold against 0.43 V across xp1). The replica current is taken out ahead
* of this mirror, so its ratio error scales the signal current alone, which is a slope term that
* the trim absorbs at 27 C and 1.2 V.
xp3 a a b b sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=104u pd=83u $ same density as xp1, own well, so its drop tracks the diode

* NMOS self-cascode mirror into vg
xn1b n1 a vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long bottom device for matching, gate near 0.35 V at 2 uA
xn1t a a n1 vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ 40x the bottom W/L holds n1 near 0.1 V
xn2b n2 a vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xn1b
xn2t vg a n2 vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ shields xn2b from vg, which differs from a by up to 0.2 V

* wiring
cwa a vss 5f
cwb b vss 3f
.ends sum_mirror
