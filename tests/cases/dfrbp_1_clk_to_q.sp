* sg13g2_dfrbp_1 clock to Q, written apart from the deck templates
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear chgtol=1e-16

* 0.174 ns from 20 % to 80 % is a full swing in 0.29 ns
.param full=0.29n

VDD vdd 0 1.2
VSS vss 0 0
VRST rst 0 PWL(0 0 1n 0 1.02n 1.2)
VD d 0 PWL(0 1.2 4n 1.2 4.02n 0)
VCLK clk 0 PWL(0 0 2n 0 {2n+full} 1.2 3n 1.2 3.02n 0 6n 0 {6n+full} 1.2)
XDUT q qn clk d rst vdd vss sg13g2_dfrbp_1
CQ q 0 39f
CQN qn 0 39f

.control
set num_threads=1
tran 2p 9n 0 10p
meas tran rise_delay trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran q20 when v(q)=0.24 rise=1
meas tran q80 when v(q)=0.96 rise=1
meas tran fall_delay trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=1
meas tran f80 when v(q)=0.96 fall=1
meas tran f20 when v(q)=0.24 fall=1
let rise_slew = q80 - q20
let fall_slew = f20 - f80
echo "rise_delay = $&rise_delay"
echo "fall_delay = $&fall_delay"
echo "rise_slew = $&rise_slew"
echo "fall_slew = $&fall_slew"
quit
.endc
.end
