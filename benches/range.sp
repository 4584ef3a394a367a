* Lowdex offset range at rest
.param vdd=1.2
.include ../cells/lowdex.spice

* supply, bench current and enable
vsupply vdd 0 {vdd}
ibench vdd ibias dc 10u
venable en 0 {vdd}

* decoder outputs for mid codes, slope 8 and tap 16
* The decoder is static here, so its outputs are driven as levels and its transistors left out.
vtap0 tap0 0 0
vtap1 tap1 0 0
vtap2 tap2 0 0
vtap3 tap3 0 0
vtap4 tap4 0 0
vtap5 tap5 0 0
vtap6 tap6 0 0
vtap7 tap7 0 0
vtap8 tap8 0 0
vtap9 tap9 0 0
vtap10 tap10 0 0
vtap11 tap11 0 0
vtap12 tap12 0 0
vtap13 tap13 0 0
vtap14 tap14 0 0
vtap15 tap15 0 0
vtap16 tap16 0 {vdd}
vtap17 tap17 0 0
vtap18 tap18 0 0
vtap19 tap19 0 0
vtap20 tap20 0 0
vtap21 tap21 0 0
vtap22 tap22 0 0
vtap23 tap23 0 0
vtap24 tap24 0 0
vtap25 tap25 0 0
vtap26 tap26 0 0
vtap27 tap27 0 0
vtap28 tap28 0 0
vtap29 tap29 0 0
vtap30 tap30 0 0
vtap31 tap31 0 0
vsl3 sl3 0 {vdd}
vsl2 sl2 0 0
vsl1 sl1 0 0
vsl0 sl0 0 0
vpd pd 0 0

* quiet source at 0.6 V common mode, 1 kOhm a leg
vcommon common 0 0.6
rsourcep common inp 1k
rsourcen common inn 1k

* analog core and pin load
xdut vdd 0 inp inn ibias en
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ sl3 sl2 sl1 sl0 pd rssi lowdex_core
rload rssi 0 100k
cload rssi 0 2p

.control
op

* share of the injection tails that the loop steers
let left = @n.xdut.xoff.xmi1.nsg13_lv_nmos[ids]
let right = @n.xdut.xoff.xmi2.nsg13_lv_nmos[ids]
let share = (left - right)/(left + right)
let tail_ua = (left + right)/2*1e6

* offsets left at S1 and S6 and the integrator's swing from balance
let s1_mv = (v(xdut.s1p) - v(xdut.s1n))*1000
let s6_mv = (v(xdut.s6p) - v(xdut.s6n))*1000
let vint_mv = (v(xdut.xoff.vint) - v(xdut.xoff.vbal))*1000
echo "correction_share = $&share"
echo "injection_tail_ua = $&tail_ua"
echo "s1_offset_mv = $&s1_mv"
echo "s6_offset_mv = $&s6_mv"
echo "integrator_swing_mv = $&vint_mv"
echo "rest_v = $&v(rssi)"
.endc
.end
