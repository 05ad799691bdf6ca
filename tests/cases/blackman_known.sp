* servo margin of a known loop by blackman's formula
* x has rx and cx to ground, h follows x through rs and ch, and a transconductor on h sinks from x
.param gain=100u rx=1meg cx=5p rs=100k ch=10p
rx x 0 {rx}
cx x 0 {cx}
rs x h {rs}
ch h 0 {ch}
gservo x 0 h 0 {gain}
itest 0 x dc 0 ac 1
vnull null 0 dc 0
cnull h null 1e-18
.control
set num_threads=1
set margin_cross = 1
ac dec 50 1 1g
let zfree = v(x)
set servoplot = $curplot
alter cnull c = 1
ac dec 50 1 1g
let zheld = v(x)
.include ../../benches/measure/blackman.inc
echo "pm_deg = $&loop_pm_deg"
echo "fc_hz = $&loop_fc_hz"
.endc
.end
