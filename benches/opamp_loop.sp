* Output op-amp loop gain
.param vdd=1.2

* supplies and bench sources
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.35
iamp iamp 0 5u
isum isum 0 2u
ifix vdd vg 1.97u
iptat vg 0 0.18u

* op-amp, sum mirror and the feedback of the top cell
xop vdd vss vref vg out iamp opamp
xsum vdd vss isum vg sum_mirror
xrf rssi vg vss rppd w=0.5u l=385u
xcf rssi vg cap_cmim w=103.3u l=103.3u

* pin load
cpin rssi vss 2p
rpin rssi vss 100k

* The loop is broken at the op-amp output by voltage and current injection, so the
* pin load and the feedback keep loading the output while each part is measured.
vinj rssi out dc 0 ac 1
iinj vss out dc 0 ac 0

.control
save v(out) v(rssi) i(vinj)
op
echo "rssi_v = $&v(rssi)"

* inject voltage
ac dec 40 1k 1g
let tv = -v(out)/v(rssi)
set vplot = $curplot

* inject current
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 1g
let ti = (1 + i(vinj))/(-i(vinj))
let tv = {$vplot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopmag = mag(loop)
let loopdeg = cph(loop)*180/pi

* find unity gain and margin
let ugf = -1
meas ac ugf when loopmag=1 fall=1
if ugf > 0
  meas ac phu find loopdeg at=ugf
  let pm = 180 + phu
  let unity = ugf/1e6
  echo "phase_margin_deg = $&pm"
  echo "unity_mhz = $&unity"
else
  echo "no unity-gain crossing found"
end
.endc
.end
