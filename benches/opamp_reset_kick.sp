sorvane op-amp reset kick, the second miller plates and compensation nodes through the integrator resets
* the converter bench with the control logic co-simulated, run past the second FOUT edge so that several
* int_rst resets of op-amp B fall inside it
* B's plate follows VO up a ramp while its switch is open, so it rises highest where a ramp ends highest:
* at fast, 21 pF (gap 0.42162 um) trips after two steps and VO ends near 2.43 V, where 24 pF trips after one
.param pd_release=0.3u pd_return=1 rref=50
.param gap_um=0.42162
.include circuits/sorvane.spice
.include benches/ctrl_cosim.inc
.include benches/top.inc

* as in the converter benches
.options method=gear rshunt=1e12

.tran 1n 7.5u 0 5n

.control
* one thread a run: ngspice's OpenMP default is two
set num_threads=1
save v(vdda) v(xdut.rst) v(xdut.vo) v(xdut.xopb.reset_plate) v(xdut.xopb.comp) v(xdut.vc) v(xdut.ck2) v(xdut.xopa.reset_plate) v(xdut.xopa.comp)
run

* from the end of the wake wait, so that the figures cover the ramps and the resets alone
let over_b = v(xdut.xopb.reset_plate) - v(vdda)
let over_a = v(xdut.xopa.reset_plate) - v(vdda)
let comp_over_b = v(xdut.xopb.comp) - v(vdda)
meas tran b_plate_max_v max v(xdut.xopb.reset_plate) from=4.4u
meas tran b_plate_min_v min v(xdut.xopb.reset_plate) from=4.4u
meas tran b_plate_over_vdda_v max over_b from=4.4u
meas tran b_comp_max_v max v(xdut.xopb.comp) from=4.4u
meas tran b_comp_min_v min v(xdut.xopb.comp) from=4.4u
meas tran b_comp_over_vdda_v max comp_over_b from=4.4u
meas tran a_plate_max_v max v(xdut.xopa.reset_plate) from=4.4u
meas tran a_plate_min_v min v(xdut.xopa.reset_plate) from=4.4u
meas tran a_plate_over_vdda_v max over_a from=4.4u
meas tran vo_max_v max v(xdut.vo) from=4.4u

set wr_singlescale
set wr_vecnames
wrdata opamp_reset_kick.txt v(vdda) v(xdut.rst) v(xdut.vo) v(xdut.xopb.reset_plate) v(xdut.xopb.comp) v(xdut.vc) v(xdut.ck2) v(xdut.xopa.reset_plate) v(xdut.xopa.comp)
.endc
.end
