* sg13g2_sdfbbp_1 non-sequential setup of SET_B against RESET_B, written apart from the templates
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear chgtol=1e-16 trtol=1

* Both inputs start low (asserted). RESET_B rises at 1.5 ns and SET_B by lead before it, both
* with 18.6 ps from 20 % to 80 %, so a full swing takes 31 ps. The lead passes when Q ends low.
.param full=31p lead=0
VDD vdd 0 1.2
VSS vss 0 0
VRST rst 0 PWL(0 0 {1.5n-full/2} 0 {1.5n+full/2} 1.2)
VSET set 0 PWL(0 0 {1.5n-lead-full/2} 0 {1.5n-lead+full/2} 1.2)
VCLK clk 0 0
VD d 0 0
VSCD scd 0 0
VSCE sce 0 0
XDUT q qn clk d rst scd sce set vdd vss sg13g2_sdfbbp_1
CQ q 0 1f
CQN qn 0 1f

.control
set num_threads=1
let low = 0
let high = 256p
let k = 0
while k < 9
  let middle = (low + high)/2
  alterparam lead = $&middle
  reset
  tran 1p 2.05n 0 5p
  let qend = v(q)[length(v(q)) - 1]
  if qend lt 0.12
    let high = middle
  else
    let low = middle
  end
  destroy all
  let k = k + 1
end
echo "passing = $&high"
echo "failing = $&low"
quit
.endc
.end
