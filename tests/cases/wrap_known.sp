* a phase margin reduced to -180 up to 180 deg
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
let wrap_deg = 428.31
.include ../../benches/measure/wrap.inc
echo "wrapped_deg = $&wrapped_deg"
.endc
.end
