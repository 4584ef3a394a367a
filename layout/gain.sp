* Cascade small-signal gain on its own
.param vdd=1.2

vdd vdd 0 {vdd}

* Stage tail bias
* The unit current follows temperature and the rppd sheet as the constant-gm bias makes it.
vsense sense 0 0.1
xrsense sense 0 0 rppd w=1u l=46u
bbn vdd vbn i=5u*(temper+273.15)/300.15*(-i(vsense))/8.4117u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Rectifier bias and sum node
ibr vdd vbr 0.85u
xmbr vbr vbr 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
visum isum 0 {vdd-0.3}

* Differential source of 2 kOhm through the on-chip coupling
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5
rsp srcp cplp 1k
rsn srcn cpln 1k
ccp cplp inp 1n
ccn cpln inn 1n

xdut vdd 0 inp inn vbn vbr isum s1p s1n s6p s6n cascade

.save v(inp) v(inn) v(s6p) v(s6n)

.control
ac dec 20 100k 100meg
let gain = vdb(s6p, s6n) - vdb(inp, inn)
meas ac gain_at_if find gain at=2meg
let drop = gain - gain_at_if + 3
meas ac corner_hz when drop=0 fall=1
let bw_mhz = corner_hz / 1e6
echo "cascade_gain_db = $&gain_at_if"
echo "cascade_bw_mhz = $&bw_mhz"
.endc
.end
