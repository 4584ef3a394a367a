* Written for tests/test_merge.py: a small extraction in Magic's form
* two fingers of one device, drain and source swapped in the second; a dummy wholly on vss;
* a resistor; a net that only a capacitor touches; ports in an order unlike the schematic's

.subckt cascade_flat vss out in
X0 out in a_10_20# vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u
X1 a_10_20# in out vss sg13_lv_nmos ad=5p pd=12u as=2p ps=6u w=2u l=1u
X2 vss vss vss vss sg13_lv_nmos ad=0.5p pd=2u as=9n ps=0.01 w=1u l=1u
X3 a_10_20# vss vss rppd l=10u w=1u
C0 out in 1f
C1 a_44_55# out 2.5f
.ends
