* sg13g2_sdfbbp_1 hold of a rising SCE after a scan-path load, written apart from the deck templates
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=trap trtol=1

* 18.6 ps from 20 % to 80 % is a full swing in 31 ps. Init steps are 0.5 ns with 20 ps edges.
* A one is loaded through the scan path (SCE and SCD high, one CLK pulse), SCE falls with SCD still
* high, and the clock at 3 ns must capture D low. XR never raises SCE again; XW raises it at the
* written hold, XT 3 ps earlier.
.param full=31p tc=3n written=@written@ tighter=@tighter@
VDD vdd 0 1.2
VSS vss 0 0
VLOW low 0 0
VHIGH high 0 1.2
VRST rst 0 PWL(0 0 0.5n 0 0.52n 1.2)
VCLK clk 0 PWL(0 0 1n 0 1.02n 1.2 1.5n 1.2 1.52n 0 {tc-full/2} 0 {tc+full/2} 1.2)
VSCER scer 0 PWL(0 1.2 2n 1.2 2.02n 0)
VSCEW scew 0 PWL(0 1.2 2n 1.2 2.02n 0 {tc+written-full/2} 0 {tc+written+full/2} 1.2)
VSCET scet 0 PWL(0 1.2 2n 1.2 2.02n 0 {tc+tighter-full/2} 0 {tc+tighter+full/2} 1.2)
XR qr qnr clk low rst high scer high vdd vss sg13g2_sdfbbp_1
XW qw qnw clk low rst high scew high vdd vss sg13g2_sdfbbp_1
XT qt qnt clk low rst high scet high vdd vss sg13g2_sdfbbp_1
CQR qr 0 1f
CNR qnr 0 1f
CQW qw 0 1f
CNW qnw 0 1f
CQT qt 0 1f
CNT qnt 0 1f

.control
set num_threads=1
tran 1p 3.6n 0 2p
meas tran reference_delay trig v(clk) val=0.6 rise=2 targ v(qr) val=0.6 fall=1
meas tran written_delay trig v(clk) val=0.6 rise=2 targ v(qw) val=0.6 fall=1
meas tran tighter_delay trig v(clk) val=0.6 rise=2 targ v(qt) val=0.6 fall=1
meas tran reference_end find v(qr) at=3.55n
meas tran written_end find v(qw) at=3.55n
meas tran tighter_end find v(qt) at=3.55n
echo "reference_delay = $&reference_delay"
echo "written_delay = $&written_delay"
echo "tighter_delay = $&tighter_delay"
echo "reference_end = $&reference_end"
echo "written_end = $&written_end"
echo "tighter_end = $&tighter_end"
.endc
.end
