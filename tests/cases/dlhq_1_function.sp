* sg13g2_dlhq_1 function: Q and the storage node qint with the latch open and closed
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear chgtol=1e-16

* Inputs change every 2 ns and each sample is taken 1.5 ns after a change, with the inputs of
* the table in tests/test_gate_latch_function.py.
VDD vdd 0 1.2
VSS vss 0 0
VGATE gate 0 PWL(0 1.2 4n 1.2 4.02n 0 8n 0 8.02n 1.2 10n 1.2 10.02n 0)
VD d 0 PWL(0 0 2n 0 2.02n 1.2 6n 1.2 6.02n 0 12n 0 12.02n 1.2)
XDUT q d gate vdd vss sg13g2_dlhq_1
CQ q 0 5f

.control
set num_threads=1
tran 5p 14n 0 20p
compose at values 1.5n 3.5n 5.5n 7.5n 9.5n 11.5n 13.5n
let k = 0
while k < 7
  let when = at[k]
  meas tran vq find v(q) at=$&when
  meas tran vi find v(xdut.qint) at=$&when
  echo "q_$&k = $&vq"
  echo "qint_$&k = $&vi"
  let k = k + 1
end
quit
.endc
.end
