sorvane RST_N pulsed low for 100 ns in the middle of a ramp, Cx = 12 pF, control logic co-simulated
* PD is released at 300 ns. RST_N falls at 5.88 us, half way through a ck1 phase of the second ramp, and
* rises 100 ns later.
.param pd_release=0.3u pd_return=1 rref=50
.param gap_um=0.73783
.param rst_fall=5.88u rst_width=100n
.include circuits/sorvane.spice
.include benches/ctrl_cosim.inc
.include benches/top.inc

* Gear and rshunt as in the converter benches (failure notes 'Time-step stops of the co-simulated
* converter benches' and 'Single stops of the co-simulated converter benches at logic edges')
.options method=gear rshunt=1e12

.csparam rst_level={vddd}
.csparam rst_first={rst_fall}
.csparam rst_second={rst_fall+rst_width}
.tran 1n 6.2u 0 5n
.control
set num_threads=1

* reset pulse
* the shared RST_N source rises once at 200 ns, so its corners are replaced with the same rise and the pulse
let level = rst_level
let fall = rst_first
let fall_end = rst_first + 2e-9
let rise = rst_second
let rise_end = rst_second + 2e-9
alter @vrst[pwl] = [ 0 0 200e-9 0 202e-9 $&level $&fall $&level $&fall_end 0 $&rise 0 $&rise_end $&level ]

save v(clk) v(rst_n) v(xdut.d_int_rst) v(xdut.ck1) v(xdut.ck1_b) v(xdut.ck2) v(xdut.ck2_b)
run
set wr_singlescale
set wr_vecnames
wrdata rst_midramp.txt v(clk) v(rst_n) v(xdut.d_int_rst) v(xdut.ck1) v(xdut.ck1_b) v(xdut.ck2) v(xdut.ck2_b)
.endc
.end
