* sg13g2_sdfbbp_1 preset with RESET_B held low after an earlier preset, written apart from the deck templates
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=trap trtol=1

* Every input starts low, so clear and preset are both asserted and Q stands high. SET_B is
* released at 1 ns (Q falls, clear still held), CLK rises at 2 ns and SET_B falls again with its
* 50 % point at 4 ns. XA ramps SET_B over 1.5741 ns (20 % to 80 %) with 1.7 fF on Q and Q_N, XB
* over 2.1963 ns with 3.1 fF. Both points lie off the grid of the card.
.param fulla={1.5741n/0.6} fullb={2.1963n/0.6}
VDD vdd 0 1.2
VSS vss 0 0
VLOW low 0 0
VCLK clk 0 PWL(0 0 2n 0 2.02n 1.2)
VSETA seta 0 PWL(0 0 1n 0 1.02n 1.2 {4n-fulla/2} 1.2 {4n+fulla/2} 0)
VSETB setb 0 PWL(0 0 1n 0 1.02n 1.2 {4n-fullb/2} 1.2 {4n+fullb/2} 0)
XA qa qna clk low low low low seta vdd vss sg13g2_sdfbbp_1
XB qb qnb clk low low low low setb vdd vss sg13g2_sdfbbp_1
CQA qa 0 1.7f
CNA qna 0 1.7f
CQB qb 0 3.1f
CNB qnb 0 3.1f

.control
set num_threads=1
tran 1p 8n 0 2p
meas tran a_delay trig v(seta) val=0.6 fall=1 targ v(qa) val=0.6 rise=1
meas tran b_delay trig v(setb) val=0.6 fall=1 targ v(qb) val=0.6 rise=1
meas tran a20 when v(qa)=0.24 rise=1
meas tran a80 when v(qa)=0.96 rise=1
meas tran b20 when v(qb)=0.24 rise=1
meas tran b80 when v(qb)=0.96 rise=1
let a_slew = a80 - a20
let b_slew = b80 - b20
echo "a_delay = $&a_delay"
echo "b_delay = $&b_delay"
echo "a_slew = $&a_slew"
echo "b_slew = $&b_slew"
.endc
.end
