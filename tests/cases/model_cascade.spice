* Extracted-style cascade for the model's stage tracing: six stages, a rectifier on S1 and the head resistor
* Drains and sources are written either way round, as Magic may write them.
.subckt cascade vdd vss inp inn vbn vbr isum s1p s1n s6p s6n
X1 vdd top vss rppd l=27u w=4u
X2 s1n inp t1 vss sg13_lv_nmos w=10u l=0.3u m=16
X3 t1 inn s1p vss sg13_lv_nmos w=10u l=0.3u m=16
X4 a2p s1n t2 vss sg13_lv_nmos w=10u l=0.3u m=8
X5 a2n s1p t2 vss sg13_lv_nmos w=10u l=0.3u m=8
X6 t3 a2n b3p vss sg13_lv_nmos w=10u l=0.3u m=8
X7 b3n a2p t3 vss sg13_lv_nmos w=10u l=0.3u m=8
X8 c4p b3n t4 vss sg13_lv_nmos w=10u l=0.3u m=8
X9 c4n b3p t4 vss sg13_lv_nmos w=10u l=0.3u m=8
X10 d5p c4n t5 vss sg13_lv_nmos w=10u l=0.3u m=8
X11 d5n c4p t5 vss sg13_lv_nmos w=10u l=0.3u m=8
X12 s6p d5n t6 vss sg13_lv_nmos w=10u l=0.3u m=8
X13 s6n d5p t6 vss sg13_lv_nmos w=10u l=0.3u m=8
X14 ra s1n s1p vss sg13_lv_nmos w=5u l=5u m=4
X15 ra s1p isum vss sg13_lv_nmos w=5u l=5u
X16 rb s1p s1n vss sg13_lv_nmos w=5u l=5u m=4
X17 rb s1n isum vss sg13_lv_nmos w=5u l=5u
X18 top s1p vss rppd l=51.2u w=2u
X19 top s1n vss rppd l=51.2u w=2u
.ends cascade
