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
* full scale from the start: the idle current is the operating point's, and 0 dBFS is read over
* 10 to 15 us, after the bias has settled and the output is within 4% of its step
vamplitude envelope 0 2.000000e-01
bsourcep sourcep 0 v=0.6+0.5*v(envelope)*sin(2*pi*2e6*time)
bsourcen sourcen 0 v=0.6-0.5*v(envelope)*sin(2*pi*2e6*time)
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k

* macro and pin load
xdut vdd 0 inp inn ibias en slope3 slope2 slope1 slope0 icpt4 icpt3 icpt2 icpt1 icpt0 rssi lowdex
rload rssi 0 100k
cload rssi 0 2p

.save i(vsupply) v(rssi)

* the transistor benches' setting at typical, where the supply row is judged (doc/notes/sim_options.rst)
.options reltol=3e-4 method=trap

.control
op
let idle_ua = -i(vsupply) * 1e6
echo "idle_ua = $&idle_ua"
echo "idd_ua = $&idle_ua"
tran 20n 15u 0 20n
meas tran full avg i(vsupply) from=10u to=15u
let full_ua = -full * 1e6
echo "full_scale_ua = $&full_ua"
echo "idd_ua = $&full_ua"
.endc
.end
