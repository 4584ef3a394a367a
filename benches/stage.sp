* Limiting stage gain and limit level
* The stage and rectifier schematics, since the configuration lists the drawn cascade that holds them
.include "$ROOT/cells/lim_stage.spice"
.include "$ROOT/cells/rectifier.spice"
.include "$ROOT/cells/lim_stage_in.spice"
.include "$ROOT/cells/rectifier_in.spice"
.param vdd=1.2

vdd vdd 0 {vdd}

* Derive the tail bias from a bench current
* The current is PTAT and inverse to the rppd sheet, as the constant-gm bias delivers it.
vsense sense 0 0.1
xrsense sense 0 0 rppd w=1u l=46u
bbn vdd vbn i=5u*(temper+273.15)/300.15*(-i(vsense))/8.4117u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Derive the rectifier bias and hold the sum node
ibr vdd vbr 0.85u
xmbr vbr vbr 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
visum isum 0 {vdd-0.3}

* Drive a stage 2 kind from a limiting stage of its own kind
xrha vdd vtopa 0 rppd w=1u l=20.5u
ecma cma 0 vol='v(vtopa)-0.125'
vdp dinp cma dc 0 ac 0.5 sin(0 0.125 2meg)
vdn dinn cma dc 0 ac -0.5 sin(0 -0.125 2meg)
xdrv vtopa 0 dinp dinn inp2 inn2 vbn lim_stage
xrd 0 inp2 inn2 isum vbr rectifier
xdut vtopa 0 inp2 inn2 outp2 outn2 vbn lim_stage
xrdut 0 outp2 outn2 isum vbr rectifier
xnext vtopa 0 outp2 outn2 nextp2 nextn2 vbn lim_stage

* Drive stage 1 through the input network at 0 dBFS, 0.6 V common mode and the on-chip coupling
xrhb vdd vtopb 0 rppd w=1u l=20.5u
ecmb cmb 0 vol='v(vtopb)-0.125'
vsp srcp 0 dc 0.6 ac 0.5 sin(0.6 0.1 2meg)
vsn srcn 0 dc 0.6 ac -0.5 sin(0.6 -0.1 2meg)
rsp srcp cplp 1k
rsn srcn cpln 1k
xcp cplp inp1 cap_cmim w=141.4u l=141.4u
xcn cpln inn1 cap_cmim w=141.4u l=141.4u
xrbp cmb inp1 0 rppd w=0.5u l=100u
xrbn cmb inn1 0 rppd w=0.5u l=100u
xr0 0 inp1 inn1 isum vbr vdd rectifier_in
xdut1 vtopb 0 inp1 inn1 outp1 outn1 vbn lim_stage_in
xr1 0 outp1 outn1 isum vbr rectifier
xnext1 vtopb 0 outp1 outn1 nextp1 nextn1 vbn lim_stage

.save v(inp2) v(inn2) v(outp2) v(outn2) v(inp1) v(inn1) v(outp1) v(outn1)

.control
* Measure gain and bandwidth from the stage inputs
ac dec 20 100k 100meg
let gain2 = vdb(outp2, outn2) - vdb(inp2, inn2)
let gain1 = vdb(outp1, outn1) - vdb(inp1, inn1)
meas ac gain2_at_if find gain2 at=2meg
meas ac gain1_at_if find gain1 at=2meg
let drop2 = gain2 - gain2_at_if + 3
let drop1 = gain1 - gain1_at_if + 3
meas ac corner2_hz when drop2=0 fall=1
meas ac corner1_hz when drop1=0 fall=1
let stage_bw_mhz = corner2_hz / 1e6
let stage1_bw_mhz = corner1_hz / 1e6
echo "stage_gain_db = $&gain2_at_if"
echo "stage1_gain_db = $&gain1_at_if"
echo "stage_bw_mhz = $&stage_bw_mhz"
echo "stage1_bw_mhz = $&stage1_bw_mhz"

* Measure the limited swing a side with a large input
tran 2n 5u 0 10n
let swing2 = v(outp2) - v(outn2)
let swing1 = v(outp1) - v(outn1)
meas tran swing2_top max swing2 from=3u to=5u
meas tran swing2_bottom min swing2 from=3u to=5u
meas tran swing1_top max swing1 from=3u to=5u
meas tran swing1_bottom min swing1 from=3u to=5u
let limit_mvpk = (swing2_top - swing2_bottom) / 4 * 1000
let stage1_limit_mvpk = (swing1_top - swing1_bottom) / 4 * 1000
echo "limit_mvpk = $&limit_mvpk"
echo "stage1_limit_mvpk = $&stage1_limit_mvpk"
.endc
.end
