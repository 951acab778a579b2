sorvane power-down current with CLK running
* the converter wakes after reset, then PD is asserted at 1 us and CLK keeps running to the end
.param pd_return=1u
.param gap_um=0.73783
.include circuits/sorvane.spice
.include build/ctrl/sorvane_ctrl.spice
.include benches/top.inc

.tran 1n 4.5u 0 5n
.control
save v(pd) i(vdda) i(vddd)
run
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt v(pd) i(vdda) i(vddd)
.endc
.end
