* Lowdex supply current
.param vdd=1.2
.include ../cells/lowdex.spice

* supply, bench current and enable
vsupply vdd 0 {vdd}
ibench vdd ibias dc 10u
venable en 0 {vdd}

* mid codes, slope 8 and intercept 16
vslope3 slope3 0 {vdd}
vslope2 slope2 0 0
vslope1 slope1 0 0
vslope0 slope0 0 0
vicpt4 icpt4 0 {vdd}
vicpt3 icpt3 0 0
vicpt2 icpt2 0 0
vicpt1 icpt1 0 0
vicpt0 icpt0 0 0

* 2 MHz source at 0.6 V common mode, 1 kOhm a leg
vamplitude envelope 0 pwl(0 0
+ 25.000u 0 25.010u 2.000000e-01
+ 51.000u 2.000000e-01)
bsourcep sourcep 0 v=0.6+0.5*v(envelope)*sin(2*pi*2e6*time)
bsourcen sourcen 0 v=0.6-0.5*v(envelope)*sin(2*pi*2e6*time)
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k

* macro and pin load
xdut vdd 0 inp inn ibias en slope3 slope2 slope1 slope0 icpt4 icpt3 icpt2 icpt1 icpt0 rssi lowdex
rload rssi 0 100k
cload rssi 0 2p

.save i(vsupply) v(rssi)

.control
tran 10n 50u 0 10n

* current from the supply pin, last 5 us of each level; the 10 uA bench current is drawn from vdd too
meas tran idle avg i(vsupply) from=20u to=25u
meas tran full avg i(vsupply) from=45u to=50u
let idle_ua = -idle * 1e6
let full_ua = -full * 1e6
echo "idle_ua = $&idle_ua"
echo "full_scale_ua = $&full_ua"
echo "idd_ua = $&idle_ua"
echo "idd_ua = $&full_ua"
.endc
.end
