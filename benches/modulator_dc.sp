Modulator at +FS/4 DC from empty reservoirs
.param period=195.3125n start=100n cycles=452

* Supply ramp
VDD vdd 0 PWL(0 0 50n {vdd})

* References
* The 50 Ohm resistors stand for the board's reference drivers
VREFP vrefp_source 0 0.9
RREFP vrefp_source vrefp 50
VREFN vrefn_source 0 0.3
RREFN vrefn_source vrefn 50

* Input at +FS/4 through a 1 kOhm source impedance
VINP inp_source 0 0.675
RINP inp_source inp 1k
VINN inn_source 0 0.525
RINN inn_source inn 1k

* Clock through a 1 kOhm source impedance with 1 ns edges
VCLK clk_source 0 PULSE(0 {vdd} {start} 1n 1n {period/2-1n} {period})
RCLK clk_source clk 1k

* Reset for the first two cycles
VRESET reset_source 0 PWL(0 {vdd} {start+2*period} {vdd} {start+2*period+1n} 0)
RRESET reset_source reset 1k

* Modulator with the decimator's input as its load
XDUT inp inn vrefp vrefn clk reset bit vdd 0 modulator
XLOAD bit 0 cparasitic c=10f

.save v(vdd) v(clk) v(reset) v(bit) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) i(VDD)
.tran 0.5n {start+cycles*period}

* Mean supply power over cycles 50 to 449
.meas tran supply_current avg i(VDD) from={start+50*period} to={start+450*period}
.meas tran supply_level avg v(vdd) from={start+50*period} to={start+450*period}

.control
run
let power_uw = -supply_current*supply_level*1e6
echo "power_uw = $&power_uw"

* Write the nodes on a 0.5 ns grid for the post script
set wr_singlescale
set wr_vecnames
linearize v(vdd) v(clk) v(reset) v(bit) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
wrdata modulator_dc.txt v(vdd) v(clk) v(reset) v(bit) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
