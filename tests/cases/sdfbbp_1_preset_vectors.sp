* sg13g2_sdfbbp_1 preset with RESET_B held low, in both histories of its card, written apart from the deck templates
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=trap trtol=1

* Every input starts low, so clear and preset are both asserted and Q stands high. RESET_B, D,
* SCD and SCE stay low throughout. Each instance ramps SET_B low over 1.4704 ns (20 % to 80 %)
* with 1.9333 fF on Q and on Q_N, a point that lies off the grid of the card.
* The card's cases run D high as well; a run of this deck on 2026-12-24 with a copy of each
* instance that took D high with CLK gave delays and slews within 1 fs of these.
* XP starts with preset: SET_B is released at 1 ns (Q falls), CLK rises at 2 ns, and the ramp
* starts at 3 ns.
* XC starts cleared, with SET_B high from the start: CLK rises at 1 ns, and the ramp starts at
* 2 ns.
.param full={1.4704n/0.6}
VDD vdd 0 1.2
VSS vss 0 0
VLOW low 0 0
VCLKP clkp 0 PWL(0 0 2n 0 2.02n 1.2)
VCLKC clkc 0 PWL(0 0 1n 0 1.02n 1.2)
VSETP setp 0 PWL(0 0 1n 0 1.02n 1.2 3n 1.2 {3n+full} 0)
VSETC setc 0 PWL(0 1.2 2n 1.2 {2n+full} 0)
XP qp qnp clkp low low low low setp vdd vss sg13g2_sdfbbp_1
XC qc qnc clkc low low low low setc vdd vss sg13g2_sdfbbp_1
CQP qp 0 1.9333f
CNP qnp 0 1.9333f
CQC qc 0 1.9333f
CNC qnc 0 1.9333f

.control
set num_threads=1
tran 1p 6n 0 2p
meas tran p_delay trig v(setp) val=0.6 fall=1 targ v(qp) val=0.6 rise=1 td=2.5n
meas tran c_delay trig v(setc) val=0.6 fall=1 targ v(qc) val=0.6 rise=1 td=1.5n
meas tran p_low when v(qp)=0.24 rise=1 td=2.5n
meas tran p_high when v(qp)=0.96 rise=1 td=2.5n
meas tran c_low when v(qc)=0.24 rise=1 td=1.5n
meas tran c_high when v(qc)=0.96 rise=1 td=1.5n
let p_slew = p_high - p_low
let c_slew = c_high - c_low
echo "p_delay = $&p_delay"
echo "c_delay = $&c_delay"
echo "p_slew = $&p_slew"
echo "c_slew = $&c_slew"
.endc
.end
