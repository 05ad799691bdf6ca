* phase margin wrap_deg reduced to wrapped_deg, from -180 up to 180 deg. cph unwraps the loop phase
* from the bottom of the sweep, so an inner resonance that turns the phase up rather than down
* leaves the margin 360 deg high
let wrapped_deg = wrap_deg - 360*floor((wrap_deg + 180)/360)
