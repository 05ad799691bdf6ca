* phase and gain margin of the loop gain vector tloop
* loop_pm_deg at the unity-gain crossing that the variable margin_cross names (1 or last),
* loop_gm_db at the first -180 degree crossing. Where the phase never reaches -180 degrees,
* loop_gm_db is the attenuation at the top of the sweep.
let tloop_db = db(tloop)
let tloop_margin = 180 + cph(tloop)*180/pi
meas ac loop_fc_hz when tloop_db=0 fall=$margin_cross
meas ac loop_pm_deg find tloop_margin when tloop_db=0 fall=$margin_cross
let loop_g180 = tloop_db[length(tloop_db)-1]
meas ac loop_g180 find tloop_db when tloop_margin=0 fall=1
let loop_gm_db = -loop_g180
