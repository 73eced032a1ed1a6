* sg13g2_sdfbbp_1 function: scan mux, clear, preset, both asserted, release order
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear chgtol=1e-16

* Each sample is taken 1 ns after the last change, with the inputs of the table in
* tests/test_function.py.
VDD vdd 0 1.2
VSS vss 0 0
VCLK clk 0 PWL(0 0 1n 0 1.02n 1.2 2.5n 1.2 2.52n 0 4n 0 4.02n 1.2 5.5n 1.2 5.52n 0 7n 0 7.02n 1.2 8.5n 1.2 8.52n 0 10n 0 10.02n 1.2 11.5n 1.2 11.52n 0 27n 0 27.02n 1.2)
VD d 0 PWL(0 1.2 6n 1.2 6.02n 0)
VSCD scd 0 PWL(0 0 6n 0 6.02n 1.2)
VSCE sce 0 PWL(0 0 3n 0 3.02n 1.2 9n 1.2 9.02n 0)
VRST rst 0 PWL(0 1.2 14.5n 1.2 14.52n 0 18.5n 0 18.52n 1.2 22.5n 1.2 22.52n 0 24n 0 24.02n 1.2 28n 1.2 28.02n 0)
VSET set 0 PWL(0 1.2 12n 1.2 12.02n 0 13.5n 0 13.52n 1.2 16n 1.2 16.02n 0 17n 0 17.02n 1.2 20n 1.2 20.02n 0 21n 0 21.02n 1.2 22.5n 1.2 22.52n 0 25.5n 0 25.52n 1.2 28n 1.2 28.02n 0)
XDUT q qn clk d rst scd sce set vdd vss sg13g2_sdfbbp_1
CQ q 0 5f
CQN qn 0 5f

.control
set num_threads=1
tran 5p 30n 0 20p
compose at values 2n 5n 8n 11n 13n 14n 15.5n 17n 19.5n 22n 23.5n 26.5n 29.9n
let k = 0
while k < 13
  let when = at[k]
  meas tran vq find v(q) at=$&when
  meas tran vqn find v(qn) at=$&when
  echo "q_$&k = $&vq"
  echo "qn_$&k = $&vqn"
  let k = k + 1
end
quit
.endc
.end
