* Extracted-style cascade for the model's tracing: six stages, seven rectifiers with their tails, a replica tail and the head resistor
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
X30 t0a inp isum vss sg13_lv_nmos w=5u l=5u
X31 isum inn t0b vss sg13_lv_nmos w=5u l=5u
X32 t0a vbr vss vss sg13_lv_nmos w=1u l=4u
X33 t0b vbr vss vss sg13_lv_nmos w=1u l=4u
X34 ra vbr vss vss sg13_lv_nmos w=1u l=4u
X35 vss vbr rb vss sg13_lv_nmos w=1u l=4u
X36 t2a a2p isum vss sg13_lv_nmos w=5u l=5u
X37 isum a2n t2b vss sg13_lv_nmos w=5u l=5u
X38 t2a vbr vss vss sg13_lv_nmos w=1u l=4u
X39 t2b vbr vss vss sg13_lv_nmos w=1u l=4u
X40 t3a b3p isum vss sg13_lv_nmos w=5u l=5u
X41 isum b3n t3b vss sg13_lv_nmos w=5u l=5u
X42 t3a vbr vss vss sg13_lv_nmos w=1u l=4u
X43 t3b vbr vss vss sg13_lv_nmos w=1u l=4u
X44 t4a c4p isum vss sg13_lv_nmos w=5u l=5u
X45 isum c4n t4b vss sg13_lv_nmos w=5u l=5u
X46 t4a vbr vss vss sg13_lv_nmos w=1u l=4u
X47 t4b vbr vss vss sg13_lv_nmos w=1u l=4u
X48 t5a d5p isum vss sg13_lv_nmos w=5u l=5u
X49 isum d5n t5b vss sg13_lv_nmos w=5u l=5u
X50 t5a vbr vss vss sg13_lv_nmos w=1u l=4u
X51 t5b vbr vss vss sg13_lv_nmos w=1u l=4u
X52 t6a s6p isum vss sg13_lv_nmos w=5u l=5u
X53 isum s6n t6b vss sg13_lv_nmos w=5u l=5u
X54 t6a vbr vss vss sg13_lv_nmos w=1u l=4u
X55 t6b vbr vss vss sg13_lv_nmos w=1u l=4u
X56 trep vbr vss vss sg13_lv_nmos w=1u l=4u
X57 irep vrep trep vss sg13_lv_nmos w=5u l=5u
.ends cascade
