* @TITLE@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.param vdd=@VDD@ win=@WINDOW@
.temp @TEMP@
.option method=trap chgtol=1e-16

* SUPPLIES
VVDD vdd 0 {vdd}
VVSS vss 0 0

* STIMULUS
@SOURCES@

* CELL AND LOADS
X1 @PORTS@ @CELL@
@LOADS@

.control
set num_threads=1
echo "point = 0"
let t1 = @FIRST_EDGE@
let win = @WINDOW@

* The measured pin leaves its level at t1 and returns one window later. Static current is
* taken before each edge and at the end of its window, and is assumed to switch halfway up the
* ramp. The window doubles while either edge's charge still moves by more than the settling
* share over its second half.
let ramp = @RAMP@
let tries = 0
while tries < @TRIES@
  alterparam win = $&win
  reset
  let t0 = t1 - @BEFORE@
  let t2 = t1 + win
  let tstop = t2 + win
  tran @TSTEP@ $&tstop 0 @TMAX@
  let half1 = t1 + win/2
  let tail1 = t1 + 0.9*win
  let half2 = t2 + win/2
  let tail2 = t2 + 0.9*win
  meas tran i0_before avg i(V@PIN@) from=$&t0 to=$&t1
  meas tran q1_half integ i(V@PIN@) from=$&t1 to=$&half1
  meas tran q1_full integ i(V@PIN@) from=$&t1 to=$&t2
  meas tran i1_end avg i(V@PIN@) from=$&tail1 to=$&t2
  meas tran q2_half integ i(V@PIN@) from=$&t2 to=$&half2
  meas tran q2_full integ i(V@PIN@) from=$&t2 to=$&tstop
  meas tran i2_end avg i(V@PIN@) from=$&tail2 to=$&tstop
  let first = q1_full - i0_before*ramp/2 - i1_end*(win - ramp/2)
  let first_half = q1_half - i0_before*ramp/2 - i1_end*(win/2 - ramp/2)
  let second = q2_full - i1_end*ramp/2 - i2_end*(win - ramp/2)
  let second_half = q2_half - i1_end*ramp/2 - i2_end*(win/2 - ramp/2)
  let move1 = abs(first - first_half)
  let move2 = abs(second - second_half)
  if (move1 lt @SHARE@*abs(first)) and (move2 lt @SHARE@*abs(second))
    let tries = @TRIES@
  else
    let tries = tries + 1
    if tries < @TRIES@
      let win = 2*win
      destroy all
    end
  end
end

echo "window[0] = $&win"
echo "i0_before[0] = $&i0_before"
echo "q1_half[0] = $&q1_half"
echo "q1_full[0] = $&q1_full"
echo "i1_end[0] = $&i1_end"
echo "q2_half[0] = $&q2_half"
echo "q2_full[0] = $&q2_full"
echo "i2_end[0] = $&i2_end"
quit
.endc
.end
