* Lowdex input-referred noise
.param vdd=1.2
.include ../cells/lowdex.spice

* supply, bench current and enable
vsupply vdd 0 {vdd}
ibench vdd ibias dc 10u
venable en 0 {vdd}

* mid codes
vslope3 slope3 0 {vdd}
vslope2 slope2 0 0
vslope1 slope1 0 0
vslope0 slope0 0 0
vicpt4 icpt4 0 {vdd}
vicpt3 icpt3 0 0
vicpt2 icpt2 0 0
vicpt1 icpt1 0 0
vicpt0 icpt0 0 0

* differential source at 0.6 V common mode, 1 kOhm a leg; the split is noiseless so the source resistors carry the source noise
vcommon common 0 0.6
vsignal signal 0 dc 0 ac 1
esplitp sourcep common signal 0 0.5
esplitn sourcen common signal 0 -0.5
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k

* macro and pin load
xdut vdd 0 inp inn ibias en slope3 slope2 slope1 slope0 icpt4 icpt3 icpt2 icpt1 icpt0 rssi lowdex
rload rssi 0 100k
cload rssi 0 2p

.control
* midband gain from the open source to the S6 output
ac lin 1 2meg 2meg
let gain = mag(v(xdut.xcore.s6p) - v(xdut.xcore.s6n))
let gain_db = db(gain)
echo "midband_gain_db = $&gain_db"
set gainvalue = "$&gain"

* output noise over 0.1 to 20 MHz at S6, referred through the midband gain
noise v(xdut.xcore.s6p, xdut.xcore.s6n) vsignal dec 40 100k 20meg
setplot noise2
let input = onoise_total / $gainvalue * 1e6
let output = onoise_total * 1e3
echo "output_mvrms = $&output"
echo "input_uvrms = $&input"
.endc
.end
