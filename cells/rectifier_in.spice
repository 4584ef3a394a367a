* Input full-wave rectifier
.subckt rectifier_in vss inp inn isum vbr vdd

* The large drains go to vdd, not to the opposite input as in the stage rectifier, because their
* current through the 50 kOhm input bias would put their mismatch on the input as offset.

* pair a, large device on inp
xmal vdd inp taila vss sg13_lv_nmos w=36u l=8.33u ng=12 as=7.74p ad=6.84p ps=47.2u pd=40.6u $ K = 12 moves the knee up and widens the swing, so the law holds past 0 dBFS from a plain sine
xmas isum inn taila vss sg13_lv_nmos w=3u l=8.33u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ small, 25 um2 for mismatch, W/L 0.36 for a softer knee than the stage rectifier
xmat taila vbr vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one rectifier unit

* pair b, large device on inn
xmbl vdd inn tailb vss sg13_lv_nmos w=36u l=8.33u ng=12 as=7.74p ad=6.84p ps=47.2u pd=40.6u $ K = 12
xmbs isum inp tailb vss sg13_lv_nmos w=3u l=8.33u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ small
xmbt tailb vbr vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one rectifier unit

* wiring
cwa taila vss 5f
cwb tailb vss 5f
cwp inp vss 5f
cwn inn vss 5f
.ends rectifier_in
