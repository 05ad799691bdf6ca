.subckt eldrail vin vout vref en pgood vss
xloop vin vout vout sense sense vref en pgood vss eldrail_open
.ends eldrail

* the regulator with the pass device's drain and the current limit's sense line brought out, so
* testbenches can break the main loop or the limit's loop
.subckt eldrail_open vin vout drain sense limit_sense vref en pgood vss
xbias vin_bias vss ib_ea ib_fvf ib_pg ib_lim on off clear eldrail_bias
xcore vin_core vss vref_core fb vout_sense gate ib_ea ib_fvf on off clear eldrail_core
xpass vin_pass gate pass_drain sense vss eldrail_pass
xlimit vin_core vss vref_core vout limit_sense gate ib_lim on clear eldrail_limit
xenable vin_core vss en on off gate vout clear eldrail_enable
xdiv vout_sense vss fb pg_rise pg_fall eldrail_divider
xpg vin_bias vss vref_core pg_rise pg_fall ib_pg pgood eldrail_pgood
xcout vout vss eldrail_cout

* supply feeds
* the quiet blocks take vin on their own met3 run, away from the pass device's 20 mA
rvin_core vin vin_core sky130_fd_pr__res_generic_m3 w=2 l=200
rvin_bias vin vin_bias sky130_fd_pr__res_generic_m3 w=2 l=300

* pass device straps
* extraction keeps no wire resistance, so layout/eldrail_pass.py computes them from the drawing
rstrap_source vin vin_pass sky130_fd_pr__res_generic_m4 w=10 l=6.51
rstrap_drain pass_drain drain sky130_fd_pr__res_generic_m4 w=10 l=7.91

* output sense
* the divider and the fvf sense vout at the load capacitor, not at the pass device
rsense vout vout_sense sky130_fd_pr__res_generic_m2 w=2 l=100
rvref vref vref_core sky130_fd_pr__res_generic_m2 w=1 l=200

* wire loads
cwire_gate gate vss 0.2p
cwire_fb fb vss 30f
cwire_vref vref_core vss 50f
cwire_sense vout_sense vss 50f
cwire_pg pg_rise vss 20f
cwire_pgf pg_fall vss 20f
cwire_pgood pgood vss 50f
cwire_ibea ib_ea vss 30f
cwire_ibfvf ib_fvf vss 30f
cwire_ibpg ib_pg vss 30f
cwire_iblim ib_lim vss 30f
cwire_limit_sense sense vss 50f
cwire_en en vss 30f
cwire_on on vss 100f
cwire_off off vss 100f
cwire_clear clear vss 100f
.ends eldrail_open
