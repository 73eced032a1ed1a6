* @TITLE@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.param vdd=@VDD@ @SIDE_PARAMS@
.temp @TEMP@
.option method=gear chgtol=1e-16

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
@SIDE_VECTORS@
let n = 0
while n < @NPOINTS@
  echo "point = $&n"
@SIDE_ALTER@
  reset
  tran @TSTEP@ @TSTOP@ 0 @TMAX@
  meas tran qrise integ i(V@PIN@) from=@RISE_FROM@ to=@RISE_TO@
  meas tran qfall integ i(V@PIN@) from=@FALL_FROM@ to=@FALL_TO@
  echo "qrise[$&n] = $&qrise"
  echo "qfall[$&n] = $&qfall"
  destroy all
  let n = n + 1
end
quit
.endc
.end
