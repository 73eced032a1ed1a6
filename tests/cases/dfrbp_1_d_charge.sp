* sg13g2_dfrbp_1 D input charge through a series resistor
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear chgtol=1e-16

* 20 kOhm and about 1.5 fF settle to 0.1 % in under 0.3 ns
VDD vdd 0 1.2
VSS vss 0 0
VRST rst 0 1.2
VCLK clk 0 0
VSRC src 0 PWL(0 0 1n 0 1.001n 1.2 3n 1.2 3.001n 0)
RSER src d 20k
XDUT q qn clk d rst vdd vss sg13g2_dfrbp_1
CQ q 0 1f
CQN qn 0 1f

.control
set num_threads=1
tran 1p 5n 0 5p
let current = (v(src) - v(d)) / 20k
meas tran qrise integ current from=1n to=3n
meas tran qfall integ current from=3n to=5n
echo "qrise = $&qrise"
echo "qfall = $&qfall"
quit
.endc
.end
