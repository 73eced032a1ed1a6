* sg13g2_slgcp_1 hold of a falling GATE against a rising CLK at 96.6 ps enable and clock slew,
* found by a bisection of its own, apart from plover's templates and criteria code
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear
.param off=1e-9

* CLK rises with its middle at 3 ns, GATE falls with its middle off after that (before it where
* off is negative); a 20-80 % slew of 96.6 ps is a full ramp of 161 ps. GATE is high from the
* start, so the open latch holds int_GATE high before CLK rises.
VDD vdd 0 1.2
VSS vss 0 0
VCLK clk 0 PWL(0 0 2.9195e-9 0 3.0805e-9 1.2)
VGATE gate 0 PWL(0 1.2 {3e-9+off-0.0805e-9} 1.2 {3e-9+off+0.0805e-9} 0)
VSCE sce 0 0
XDUT gclk clk gate sce vdd vss sg13g2_slgcp_1
CG gclk 0 1f

.control
set num_threads=1
* Vectors made before the first tran live in the const plot, which destroy all keeps; figures of
* a run are carried out of its plot in shell variables.
let low = -0.3e-9
let high = 0
let k = 0
let reference = 0
* Reference: GATE falls 1 ns after CLK rises; the delay from the middle of the CLK ramp to GCLK
* at half the supply.
alterparam off=1e-9
reset
tran 1p 3.6e-9 0 1p
meas tran tg when v(gclk)=0.6 rise=1
let found = tg - 3e-9
set found = "$&found"
destroy all
let reference = $found
echo "reference = $&reference"
* A point passes when GCLK ends above 90 % of the supply, crosses half of it at most 10 % later
* than the reference, and has no sample below 90 % after its first rise through that level. The
* crossing time is compared as a vector, not passed on as printed text, whose six digits can
* place it before the last sample below the level.
while k < 13
  let middle = (low + high) / 2
  alterparam off = $&middle
  reset
  tran 1p 3.6e-9 0 1p
  let gend = v(gclk)[length(v(gclk)) - 1]
  set passed = 0
  if gend gt 1.08
    meas tran tg when v(gclk)=0.6 rise=last
    meas tran tup when v(gclk)=1.08 rise=1
    let dips = vecmax((v(gclk) lt 1.08) * (time gt tup))
    let delay = tg - 3e-9
    if delay le 1.1*reference
      if dips eq 0
        set passed = 1
      end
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
echo "hold = $&high"
quit
.endc
.end
