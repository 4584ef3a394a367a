* Lowdex top
.include cascade.spice

.subckt lowdex vdd vss inp inn ibias en slope3 slope2 slope1 slope0 icpt4 icpt3 icpt2 icpt1 icpt0 rssi

* trim decoder
xdec vdd vss en icpt4 icpt3 icpt2 icpt1 icpt0 slope3 slope2 slope1 slope0
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ sl3 sl2 sl1 sl0 pd trim_decoder

* analog core
xcore vdd vss inp inn ibias en
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ sl3 sl2 sl1 sl0 pd rssi lowdex_core
.ends lowdex

.subckt lowdex_core vdd vss inp inn ibias en
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ sl3 sl2 sl1 sl0 pd rssi

* bias
xref vdd vss ibias en sl3 sl2 sl1 sl0 vbr vg istr iamp igm vstage ref_bias $ ifix sourced into vg
xcgm vdd vss en vbn vg vstage bias_cgm $ iptat sunk from vg
xstr vss istr
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ vref icpt_string

* couple the input
* The bottom plates face the pins, so their load falls on the source and not on S1.
xcinp cinp inp cap_cmim w=141.4u l=141.4u $ 30 pF into the 50 kOhm input bias, high-pass near 110 kHz and 1.5 us to settle after en
xcinn cinn inn cap_cmim w=141.4u l=141.4u $ matches xcinp
cw_inp inp vss 0.4p $ bottom plate and pin wiring
cw_inn inn vss 0.4p $ bottom plate and pin wiring

* signal path
xcas vdd vss cinp cinn vbn vbr isum s1p s1n s6p s6n cascade
xoff vdd vss s6p s6n s1p s1n igm en ibias offset_gm
xsum vdd vss isum vg sum_mirror

* output
xamp vdd vss vref vg rssi iamp opamp
xrf rssi vg vss rppd w=0.5u l=385u $ 200 kOhm, 10 mV/dB from a 0.5 uA swing per 10 dB
xcf rssi vg cap_cmim w=103.3u l=103.3u $ 16 pF, 50 kHz pole with Rf
xclamp rssi pd vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the pin at vss while en is low
cw_vg vg vss 50f $ wiring, vg to the mirror, Rf and Cf
cw_rssi rssi vss 30f $ wiring to the pin
cw_vref vref vss 30f $ wiring, string to op-amp
.ends lowdex_core
