* Offset loop gain around the cascade
.param vdd=1.2
.include ../cells/cascade.spice

* supplies and bench bias
vdd vdd 0 {vdd}
vss vss 0 0

* The stage tails come from the constant-gm cell, because an ideal 5 uA lets the stage
* gain, and so the loop crossover, follow temperature and the rppd corner.
xcgm vdd vss vdd vbn iptat vstage bias_cgm
vptat iptat vss 0.35
ibr vdd vbr 0.85u
xmbr vbr vbr vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsum vdd isum 0.3
igm igm vss 2u
ibias vdd ibias 10u
xmbias ibias ibias vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.4p ad=2.4p ps=18.4u pd=18.4u

* quiet source at 0.6 V through 1 kOhm a leg, into the coupling caps of lowdex_core
vcommon common vss 0.6
rsp common pinp 1k
rsn common pinn 1k
xcinp pinp inp cap_cmim w=141.4u l=141.4u
xcinn pinn inn cap_cmim w=141.4u l=141.4u

* cascade and offset loop
xcas vdd vss inp inn vbn vbr isum s1p s1n s6p s6n cascade
xoff vdd vss senp senn s1p s1n igm vdd ibias offset_gm

* The loop is broken at the integrator input, differentially, with voltage and current injection.
vinjp senp s6p dc 0 ac 0.5
vinjn senn s6n dc 0 ac -0.5
iinjp vss s6p dc 0 ac 0
iinjn vss s6n dc 0 ac 0

.control
save v(senp) v(senn) v(s6p) v(s6n) i(vinjp) i(vinjn)
op
let s6_offset_mv = (v(s6p) - v(s6n))*1000
echo "s6_offset_mv = $&s6_offset_mv"

* inject voltage
ac dec 40 100 100meg
let tv = -(v(s6p) - v(s6n))/(v(senp) - v(senn))
set vplot = $curplot

* inject current
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = -0.5
ac dec 40 100 100meg
let isent = -(i(vinjp) - i(vinjn))/2
let ti = (0.5 - isent)/isent
let tv = {$vplot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopmag = mag(loop)
let loopdeg = cph(loop)*180/pi

* The closed loop passes 1/(1 + loop) of the signal, so its -3 dB point is the high-pass corner.
let hpmag = mag(1/(1 + loop))

* find crossover, margin and corner
let ugf = -1
let fhp = -1
meas ac ugf when loopmag=1 fall=1
meas ac fhp when hpmag=0.7071 rise=1
if ugf > 0
  meas ac phu find loopdeg at=ugf
  let pm = 180 + phu
  let cross = ugf/1e3
  echo "phase_margin_deg = $&pm"
  echo "crossover_khz = $&cross"
else
  echo "no loop crossover found"
end
if fhp > 0
  let hp = fhp/1e3
  echo "highpass_khz = $&hp"
else
  echo "no high-pass corner found"
end
.endc
.end
