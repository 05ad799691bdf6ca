* eldrail model bench, core with its ports held at the 0.1 mA operating point
.include @HEADER@
.include @NETLIST@

vvin vin 0 dc {vdd} ac 0
* enabled, on at the input and off at vss
xbias vin 0 ib_ea ib_fvf ib_pg ib_lim vin 0 clear eldrail_bias
rpg ib_pg 0 100k
vlim ib_lim 0 0.3
xcore vin 0 vref fb vout gate ib_ea ib_fvf vin 0 clear eldrail_core
vref vref 0 1.2
vfb fb 0 dc @LIGHT_FB@ ac 0
vvout vout 0 dc @LIGHT_VOUT@ ac 0
vgate gate 0 dc @LIGHT_GATE@ ac 0

* copies of the core's coupling and compensation capacitors, with the schematic's sizes
@MIM_COPIES@

.control
set num_threads=1
set wr_singlescale
op
let core_vout_current = i(vvout)
echo "core_vout_current = $&core_vout_current"

* their capacitance at this corner
ac lin 1 1meg 1meg
let cm_capacitance = abs(imag(i(vmim_cm)))/(2*pi*1e6)
let cc_capacitance = abs(imag(i(vmim_cc)))/(2*pi*1e6)
let c1_capacitance = abs(imag(i(vmim_c1)))/(2*pi*1e6)
echo "cm_capacitance = $&cm_capacitance"
echo "cc_capacitance = $&cc_capacitance"
echo "c1_capacitance = $&c1_capacitance"

* admittances into the gate and vout pins, one port driven at a time
alter vfb ac=1
ac dec 10 100 100meg
wrdata admittance_fb.txt i(vgate) i(vvout)
alter vfb ac=0
alter vvout ac=1
ac dec 10 100 100meg
wrdata admittance_out.txt i(vgate) i(vvout)
alter vvout ac=0
alter vgate ac=1
ac dec 10 100 100meg
wrdata admittance_gate.txt i(vgate) i(vvout)
alter vgate ac=0
alter vvin ac=1
ac dec 10 100 100meg
wrdata admittance_vin.txt i(vgate) i(vvout)
alter vvin ac=0

* amplifier transfer with the gate held
dc vfb @FB_LOW@ @FB_HIGH@ 0.04
wrdata transfer.txt i(vgate)
.endc
.end
