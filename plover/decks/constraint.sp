* @TITLE@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.param vdd=@VDD@ sd=@SLEW0@ sc=@SLEW0@ off=0 tc=@READY@ cload=@LOAD@
.temp @TEMP@
* trtol=1 takes a hold limit at 2.5 ns data slew to within 1 ps of a 2 ps step, where the
* default step control leaves it 5 ps off. Trapezoidal integration as in the arc decks.
.option method=trap chgtol=1e-16 trtol=1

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
compose constrained values @CONSTRAINED@
compose related values @RELATED@
compose offsets values @OFFSETS@
compose steps values @STEPS@
let n = 0
while n < @NPOINTS@
  echo "point = $&n"
  let sd = constrained[n]
  let sc = related[n]
  let off = offsets[n]
  let tmax = steps[n]

  * The related edge is placed so that both ramps start after the init steps.
  let lead = @LEAD_SIGN@*off
  if lead lt 0
    let lead = 0
  end
  let tc = @READY@ + 0.5*sc/@SWING@
  let tdata = @READY@ + 0.5*sd/@SWING@ + lead
  if tdata gt tc
    let tc = tdata
  end
  let tstop = tc + 0.5*sc/@SWING@ + @WINDOW@
  let tfrom = @READY@
  alterparam sd = $&sd
  alterparam sc = $&sc
  alterparam off = $&off
  alterparam tc = $&tc
  reset
  tran $&tmax $&tstop 0 $&tmax

  * OUTCOME
  let out_end = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
  meas tran out_max max v(@OUTPUT@) from=$&tfrom to=$&tstop
  meas tran out_min min v(@OUTPUT@) from=$&tfrom to=$&tstop
  let node_end = v(@STORAGE@)[length(v(@STORAGE@)) - 1]
  echo "tc[$&n] = $&tc"@DATA_EDGE@
  echo "out_end[$&n] = $&out_end"
  echo "out_max[$&n] = $&out_max"
  echo "out_min[$&n] = $&out_min"
  echo "node_end[$&n] = $&node_end"

  * The crossing is looked for only when the output ends on its new rail.
  if out_end @ARRIVED@
    meas tran tout when v(@OUTPUT@)=@VHALF@ @OUT_DIR@=LAST
    echo "tout[$&n] = $&tout"@AFTER_RISE@
  end
  destroy all
  let n = n + 1
end
quit
.endc
.end
