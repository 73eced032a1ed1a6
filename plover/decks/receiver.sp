* @TITLE@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.param vdd=@VDD@ slew=@SLEW0@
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
compose slews values @SLEWS@
let n = 0
while n < @NPOINTS@
  echo "point = $&n"
  let s = slews[n]
  alterparam slew = $&s
  reset

  * The source is an ideal ramp, so its threshold crossings follow from the PWL, and the
  * source has a corner on each of them.
  let ramp = s/@SWING@
  let t1 = @START@ + @FIRST@*ramp
  let t2 = @START@ + @MIDDLE@*ramp
  let t3 = @START@ + @LAST@*ramp
  let tstop = @START@ + ramp + @TAIL@
  let tmax = ramp/@STEPS@
  if tmax gt @TMAX@
    let tmax = @TMAX@
  end
  tran @TSTEP@ $&tstop 0 $&tmax

  meas tran q1 integ i(V@PIN@) from=$&t1 to=$&t2
  meas tran q2 integ i(V@PIN@) from=$&t2 to=$&t3
  echo "t1[$&n] = $&t1"
  echo "t2[$&n] = $&t2"
  echo "t3[$&n] = $&t3"
  echo "q1[$&n] = $&q1"
  echo "q2[$&n] = $&q2"
  destroy all
  let n = n + 1
end
quit
.endc
.end
