* sg13g2_dlhq_1 setup of a rising D against a falling GATE at 96.6 ps data and enable slew,
* found by a bisection of its own, apart from plover's templates and criteria code
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear
.param off=1e-9

* GATE falls with its middle at 3 ns, D rises with its middle off before that; a 20-80 % slew
* of 96.6 ps is a full ramp of 161 ps. The latch is open from the start with D low.
VDD vdd 0 1.2
VSS vss 0 0
VGATE gate 0 PWL(0 1.2 2.9195e-9 1.2 3.0805e-9 0)
VD d 0 PWL(0 0 {3e-9-off-0.0805e-9} 0 {3e-9-off+0.0805e-9} 1.2)
XDUT q d gate vdd vss sg13g2_dlhq_1
CQ q 0 1f

.control
set num_threads=1
* Vectors made before the first tran live in the const plot, which destroy all keeps; figures of
* a run are carried out of its plot in shell variables.
let low = 0
let high = 0.3e-9
let k = 0
let reference = 0
* Reference: D rises 1 ns before GATE falls; its delay from the middle of the D ramp to Q at
* half the supply is the transparent delay.
alterparam off=1e-9
reset
tran 1p 3.6e-9 0 1p
meas tran tq when v(q)=0.6 rise=1
let found = tq - 2e-9
set found = "$&found"
destroy all
let reference = $found
echo "reference = $&reference"
* A point passes when Q ends above 90 % of the supply half a nanosecond after GATE has fallen
* and its delay from the D edge is at most 10 % above the reference.
while k < 13
  let middle = (low + high) / 2
  alterparam off = $&middle
  reset
  tran 1p 3.6e-9 0 1p
  let qend = v(q)[length(v(q)) - 1]
  set passed = 0
  if qend gt 1.08
    meas tran tq when v(q)=0.6 rise=last
    let delay = tq - (3e-9 - middle)
    if delay le 1.1*reference
      set passed = 1
    end
  end
  destroy all
  if $passed eq 1
    let high = middle
  else
    let low = middle
  end
  let k = k + 1
end
echo "setup = $&high"
quit
.endc
.end
