* sg13g2_dfrbp_1 D and CLK charge over a long window, written apart from the deck templates
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear chgtol=1e-16

* Four copies of the cell, one per pin and state. RESET_B is low until 1 ns, so each copy
* starts from a stored 0. The measured pin ramps from 0 to 1.2 V in 0.29 ns at 3 ns and back
* at 11 ns, and each edge is integrated over 8 ns.
VDD vdd 0 1.2
VSS vss 0 0
VRST rst 0 PWL(0 0 1n 0 1.02n 1.2)
VLOW low 0 0
VHIGH high 0 1.2
VD0 d0 0 PWL(0 0 3n 0 3.29n 1.2 11n 1.2 11.29n 0)
VD1 d1 0 PWL(0 0 3n 0 3.29n 1.2 11n 1.2 11.29n 0)
VC0 c0 0 PWL(0 0 3n 0 3.29n 1.2 11n 1.2 11.29n 0)
VC1 c1 0 PWL(0 0 3n 0 3.29n 1.2 11n 1.2 11.29n 0)
XD0 q1 qn1 low d0 rst vdd vss sg13g2_dfrbp_1
XD1 q2 qn2 high d1 rst vdd vss sg13g2_dfrbp_1
XC0 q3 qn3 c0 low rst vdd vss sg13g2_dfrbp_1
XC1 q4 qn4 c1 high rst vdd vss sg13g2_dfrbp_1
C1 q1 0 1f
C2 qn1 0 1f
C3 q2 0 1f
C4 qn2 0 1f
C5 q3 0 1f
C6 qn3 0 1f
C7 q4 0 1f
C8 qn4 0 1f

.control
set num_threads=1
tran 10p 19n 0 10p
foreach source vd0 vd1 vc0 vc1
  meas tran rise_raw integ i($source) from=3n to=11n
  meas tran fall_raw integ i($source) from=11n to=19n
  meas tran rise_static avg i($source) from=10.5n to=11n
  meas tran fall_static avg i($source) from=18.5n to=19n
  let rise = -(rise_raw - rise_static*8n) / 1.2
  let fall = (fall_raw - fall_static*8n) / 1.2
  echo "{$source}_rise = $&rise"
  echo "{$source}_fall = $&fall"
end
quit
.endc
.end
