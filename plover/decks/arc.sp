* @TITLE@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.param vdd=@VDD@ slew=@SLEW0@ cload=@LOAD0@ tinit=@INIT0@ @SIDE_PARAMS@
.temp @TEMP@
* Step control is tightened (trtol=1) because the default left 20-80 % slews on 1 fF about
* 1.7 ps longer than a run with a 1 ps step. Trapezoidal integration keeps each crossing and
* each output's charge nearer a 1 ps step than gear does, in less time (Design review, row B5).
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
set wr_singlescale
set wr_vecnames
compose slews values @SLEWS@
compose loads values @LOADS_F@
compose inits values @INITS@
@SIDE_VECTORS@
let n = 0
while n < @NPOINTS@
  echo "point = $&n"
  let s = slews[n]
  let c = loads[n]
  let ti = inits[n]
  alterparam slew = $&s
  alterparam cload = $&c
  alterparam tinit = $&ti
@SIDE_ALTER@
  reset
  let tedge = @EDGE_STEP@*ti
  let tstop = tedge + s/@SWING@ + @SETTLE@ + c*@PER_FARAD@

  * The window doubles at most twice while an output has not settled.
  let tries = 0
  while tries < 3
    tran @TSTEP@ $&tstop 0 @TMAX@
@MEAS_END@
    if @SETTLED@
      let tries = 3
    else
      let tries = tries + 1
      let tstop = 2*tstop
      if tries < 3
        destroy all
      end
    end
  end

  meas tran tin when v(@INPUT@)=@VHALF@ @IN_DIR@=1 td=$&tedge
  echo "tin[$&n] = $&tin"
@MEAS@

  * waveforms of the final transient
  wrdata wave_{$&n}.txt v(@INPUT@) @WAVES@
  destroy all
  let n = n + 1
end
quit
.endc
.end
