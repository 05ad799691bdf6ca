* eldrail loop margins, broken at the pass device's drain, and the x servo's margin
.include ../spice/eldrail.spice
.param vdd=3.3

vsup vsup 0 {vdd}
rsup vsup vin 0.5
vref0 vref_src 0 1.2
rref vref_src vref 10k

* en tied to the supply, as an always-on user wires it
ren vsup en 1k
xdut vin vout drain sense sense vref en pgood 0 eldrail_open
iload vout 0 dc 100u

* tian probe at the pass drain, the pass side first
vprobe drain vout dc 0 ac 1
iprobe 0 drain dc 0 ac 0

* x servo probe: a test current into x, and a large capacitor that can hold the hold node at ac ground
* the hold node is xfvf.h in the schematic and xfvf_h in the flat extracted core, so both names get
* the capacitor, and the one that does not exist floats on its own resistor
iservo 0 xdut.xcore.x dc 0 ac 0
vnull null 0 dc 0
cnull xdut.xcore.xfvf.h null 1e-18
cnull_flat xdut.xcore.xfvf_h null 1e-18
rkeep null xdut.xcore.xfvf.h 1e15
rkeep_flat null xdut.xcore.xfvf_h 1e15

* each ac analysis solves its operating point cold, and the plain Newton start that ngspice tries
* before gmin stepping never converges here, so it is skipped
.options noopiter

* the kit's mismatch switch, on in the sampled runs
.csparam sampled={MC_MM_SWITCH}

.control
set num_threads=1
save v(drain) i(vprobe) v(xdut.xcore.x)

* main loop at 0.1 mA, margins at the last unity-gain crossing
set margin_cross = last
ac dec 40 100 10g
let tv1 = v(drain)
let ti1 = i(vprobe)
set tianplot = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 100 10g
let tv2 = v(drain)
let ti2 = i(vprobe)
.include measure/tian.inc
let pm_light_deg = loop_pm_deg
let gm_light_db = loop_gm_db
let fc_light_hz = loop_fc_hz
meas ac loop_gain_100hz_db find tloop_db at=100
echo "pm_light_deg = $&pm_light_deg"
echo "gm_light_db = $&gm_light_db"
echo "fc_light_hz = $&fc_light_hz"

* the sampled runs judge only the light-load margin, so they stop here
if sampled = 0

* x servo at 0.1 mA, by the ratio of x's impedance with the servo held and free (Blackman)
* holding the hold node to ac ground also loads x with the hold resistor, so the loop gain reads slightly low.
* The margin is taken at the servo's first unity-gain crossing. Above it the ratio also carries the
* main loop through c1 and crosses unity again near its crossover.
set margin_cross = 1
alter iprobe ac = 0
alter iservo ac = 1
ac dec 40 1 100meg
let zfree = v(xdut.xcore.x)
set servoplot = $curplot
alter cnull c = 1
alter cnull_flat c = 1
ac dec 40 1 100meg
let zheld = v(xdut.xcore.x)
.include measure/blackman.inc
let servo_pm_deg = loop_pm_deg
let servo_fc_hz = loop_fc_hz
echo "servo_pm_deg = $&servo_pm_deg"
echo "servo_fc_hz = $&servo_fc_hz"
alter cnull c = 1e-18
alter cnull_flat c = 1e-18
alter iservo ac = 0

* main loop at 20 mA
set margin_cross = last
alter iload dc = 20m
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 100 10g
let tv1 = v(drain)
let ti1 = i(vprobe)
set tianplot = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 100 10g
let tv2 = v(drain)
let ti2 = i(vprobe)
.include measure/tian.inc
let pm_heavy_deg = loop_pm_deg
let gm_heavy_db = loop_gm_db
let fc_heavy_hz = loop_fc_hz
echo "pm_heavy_deg = $&pm_heavy_deg"
echo "gm_heavy_db = $&gm_heavy_db"
echo "fc_heavy_hz = $&fc_heavy_hz"
end
.endc
.end
