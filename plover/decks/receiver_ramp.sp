* @TITLE@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.param vdd=@VDD@ ramp=@RAMP0@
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
compose ramps values @RAMPS@
let n = 0
while n < @NPOINTS@
  echo "point = $&n"
  let r = ramps[n]
  alterparam ramp = $&r
  reset
  let tstop = @START@ + r + @TAIL@
  let tmax = r/@STEPS@
  if tmax gt @TMAX@
    let tmax = @TMAX@
  end
  tran @TSTEP@ $&tstop 0 $&tmax

  * Crossings of the pin itself, after the init steps
  meas tran ta when v(@PIN@)=@VA@ @DIRECTION@=1 td=@START@
  meas tran tb when v(@PIN@)=@VB@ @DIRECTION@=1 td=@START@
  meas tran tc when v(@PIN@)=@VC@ @DIRECTION@=1 td=@START@
  meas tran qa integ i(V@PIN@) from=$&ta to=$&tb
  meas tran qb integ i(V@PIN@) from=$&tb to=$&tc
  echo "ta[$&n] = $&ta"
  echo "tb[$&n] = $&tb"
  echo "tc[$&n] = $&tc"
  echo "qa[$&n] = $&qa"
  echo "qb[$&n] = $&qb"
  destroy all
  let n = n + 1
end
quit
.endc
.end
