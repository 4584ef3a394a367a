* Bias start-up after supply ramp and enable
.param vdd=1.2
.param ramp=1u

* ramp the supply and toggle en
* The operating point takes the dc values, so it sees the full supply with en high.
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
ven en 0 dc {vdd} pwl(0 0 {ramp} {vdd} 10u {vdd} 10.1u 0 15u 0 15.1u {vdd})
ib vdd ibias dc 10u

* place the bias blocks
xcgm vdd 0 en vbn iptat vstage bias_cgm
xref vdd 0 ibias en 0 vdd vdd vdd vbr ifix istr iamp igm vstage ref_bias

* load vbn with the stage tails, 30 units with the measured one
xtails tail vbn 0 0 sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u m=29
vtail tail 0 0.3
xunit unit vbn 0 0 sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
vunit unit 0 0.3

* load vbr with rectifier tails at slope code 7
xrtails rtail vbr 0 0 sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u m=14
vrtail rtail 0 0.3
xrunit runit vbr 0 0 sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
vrunit runit 0 0.3

* load the other outputs
vptat iptat 0 0.35
vfix ifix 0 0.35
xstring istr 0 0 rppd w=1u l=155u
vamp iamp 0 0.6
vgm igm 0 0.6

.control
save vunit#branch vrunit#branch

* take the reference from the operating point
op
let unit_ref = -vunit#branch
let rect_ref = -vrunit#branch
let unit_ref_ua = unit_ref * 1e6
let rect_ref_ua = rect_ref * 1e6
echo "unit_reference_ua = $&unit_ref_ua"
echo "rect_reference_ua = $&rect_ref_ua"

* keep the references as variables, since the transient opens a new plot
set unit_ref_value = "$&unit_ref"
set rect_ref_value = "$&rect_ref"

* run the ramp, then en low and high again
tran 10n 21u 0 10n uic
let unit_current = -vunit#branch * 1e6
let rect_current = -vrunit#branch * 1e6

* read the currents 5 us after the ramp ends and after en rises
let unit_ramp_ua = 0
let unit_enable_ua = 0
let rect_ramp_ua = 0
let rect_enable_ua = 0
meas tran unit_ramp_ua find unit_current at=6u
meas tran unit_enable_ua find unit_current at=20.1u
meas tran rect_ramp_ua find rect_current at=6u
meas tran rect_enable_ua find rect_current at=20.1u

* form the ratios
* A reference under half the designed current means the operating point found the dead state, so the ratios are forced to 0.
let unit_ref = $unit_ref_value * 1e6
let rect_ref = $rect_ref_value * 1e6
let ratio_ramp = unit_ramp_ua / unit_ref
let ratio_enable = unit_enable_ua / unit_ref
let rect_ratio_ramp = rect_ramp_ua / rect_ref
let rect_ratio_enable = rect_enable_ua / rect_ref
if unit_ref < 2.5
  echo "startup: stage unit reference under 2.5 uA, bias did not start"
  let ratio_ramp = 0
  let ratio_enable = 0
end
if rect_ref < 0.34
  echo "startup: rectifier unit reference under 0.34 uA, bias did not start"
  let rect_ratio_ramp = 0
  let rect_ratio_enable = 0
end
echo "bias_ratio = $&ratio_ramp"
echo "bias_ratio = $&ratio_enable"
echo "ref_ratio = $&rect_ratio_ramp"
echo "ref_ratio = $&rect_ratio_enable"
.endc
.end
