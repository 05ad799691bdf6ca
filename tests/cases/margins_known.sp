* margins of a known three-pole loop by Tian's method
* the forward path is three transconductors into rc loads, the break sits at the last one's output
.param gain1=1m r1=100k c1=10p r2=10k c2=1p r3=1k c3=0.1p
g1 n1 0 y 0 {gain1}
r1 n1 0 {r1}
c1 n1 0 {c1}
g2 0 n2 n1 0 1m
r2 n2 0 {r2}
c2 n2 0 {c2}
g3 0 x n2 0 1m
r3 x 0 {r3}
c3 x 0 {c3}
vi x y dc 0 ac 1
ii 0 x dc 0 ac 0
.control
set num_threads=1
ac dec 50 1 100g
let tv1 = v(x)
let ti1 = i(vi)
set tianplot = $curplot
set margin_cross = last
alter vi ac = 0
alter ii ac = 1
ac dec 50 1 100g
let tv2 = v(x)
let ti2 = i(vi)
.include ../../benches/measure/tian.inc
echo "pm_deg = $&loop_pm_deg"
echo "gm_db = $&loop_gm_db"
echo "fc_hz = $&loop_fc_hz"
.endc
.end
