* sg13g2_slgcp_1 function: the latch node int_GATE and GCLK in every row of the statetable
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear chgtol=1e-16

* Inputs change every 2 ns and each sample is taken 1.5 ns after a change, with the inputs of
* the table in tests/test_gate_latch_function.py.
VDD vdd 0 1.2
VSS vss 0 0
VCLK clk 0 PWL(0 0 8n 0 8.02n 1.2 12n 1.2 12.02n 0 14n 0 14.02n 1.2 18n 1.2 18.02n 0)
VGATE gate 0 PWL(0 0 4n 0 4.02n 1.2 10n 1.2 10.02n 0 16n 0 16.02n 1.2)
VSCE sce 0 PWL(0 0 2n 0 2.02n 1.2 4n 1.2 4.02n 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 16n 0 16.02n 1.2)
XDUT gclk clk gate sce vdd vss sg13g2_slgcp_1
CG gclk 0 5f

.control
set num_threads=1
tran 5p 20n 0 20p
compose at values 1.5n 3.5n 5.5n 7.5n 9.5n 11.5n 13.5n 15.5n 17.5n 19.5n
let k = 0
while k < 10
  let when = at[k]
  meas tran vg find v(gclk) at=$&when
  meas tran vi find v(xdut.int_gate) at=$&when
  echo "gclk_$&k = $&vg"
  echo "int_$&k = $&vi"
  let k = k + 1
end
quit
.endc
.end
