* sg13g2_sdfbbp_1 preset with RESET_B held low and released, written apart from the deck templates
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear chgtol=1e-16

* 0.174 ns from 20 % to 80 % is a full swing in 0.29 ns
.param full=0.29n

* Both instances hold CLK high with D, SCD and SCE low, and SET_B rises at 0.5 ns so that each
* starts cleared. XH keeps RESET_B low throughout; XR releases it at 1 ns. SET_B then falls.
VDD vdd 0 1.2
VSS vss 0 0
VCLK clk 0 1.2
VLOW low 0 0
VSET set 0 PWL(0 0 0.5n 0 0.52n 1.2 3n 1.2 {3n+full} 0)
VRSTR rstr 0 PWL(0 0 1n 0 1.02n 1.2)
XH qh qnh clk low low low low set vdd vss sg13g2_sdfbbp_1
XR qr qnr clk low rstr low low set vdd vss sg13g2_sdfbbp_1
CQH qh 0 39f
CQNH qnh 0 39f
CQR qr 0 39f
CQNR qnr 0 39f

.control
set num_threads=1
tran 2p 6n 0 10p
meas tran held_q_delay trig v(set) val=0.6 fall=1 targ v(qh) val=0.6 rise=1
meas tran held_qn_delay trig v(set) val=0.6 fall=1 targ v(qnh) val=0.6 fall=1
meas tran released_q_delay trig v(set) val=0.6 fall=1 targ v(qr) val=0.6 rise=1
meas tran released_qn_delay trig v(set) val=0.6 fall=1 targ v(qnr) val=0.6 fall=1
meas tran hq20 when v(qh)=0.24 rise=1
meas tran hq80 when v(qh)=0.96 rise=1
meas tran hn80 when v(qnh)=0.96 fall=1
meas tran hn20 when v(qnh)=0.24 fall=1
meas tran rq20 when v(qr)=0.24 rise=1
meas tran rq80 when v(qr)=0.96 rise=1
meas tran rn80 when v(qnr)=0.96 fall=1
meas tran rn20 when v(qnr)=0.24 fall=1
let held_q_slew = hq80 - hq20
let held_qn_slew = hn20 - hn80
let released_q_slew = rq80 - rq20
let released_qn_slew = rn20 - rn80
echo "held_q_delay = $&held_q_delay"
echo "held_qn_delay = $&held_qn_delay"
echo "released_q_delay = $&released_q_delay"
echo "released_qn_delay = $&released_qn_delay"
echo "held_q_slew = $&held_q_slew"
echo "held_qn_slew = $&held_qn_slew"
echo "released_q_slew = $&released_q_slew"
echo "released_qn_slew = $&released_qn_slew"
quit
.endc
.end
