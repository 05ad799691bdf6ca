* eldrail_cout block testbench: capacitance at 1 MHz
.include ../spice/eldrail_cout.spice

vsource source 0 dc 1.8 ac 1
rsource source vout 10
xcout vout 0 eldrail_cout

.control
set num_threads=1
save vout i(vsource)
ac lin 1 1meg 1meg
let admittance = -i(vsource)/v(vout)
let capacitance = imag(admittance)/(2*pi*1e6)
let cout_pf = capacitance*1e12
echo "cout_pf = $&cout_pf"
.endc
.end
