* datasheet rerun case: a resistor divider with one measure that fails
v1 in 0 dc 1
r1 in out 1k
r2 out 0 1k
.control
save v(out)
dc v1 0 2 0.5
meas dc missing find v(out) when v(out)=5
.endc
.end
