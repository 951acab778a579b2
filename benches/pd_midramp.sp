sorvane PD asserted in the middle of a ramp and released 5 us later, Cx = 24 pF
* the first release at 300 ns wakes the converter, whose first trip sets FOUT high near 5.3 us;
* PD returns at 5.7 us, half way up the second ramp, and is released again at 10.7 us
.param pd_release=300n pd_return=5.7u pd_again=10.7u rref=50
.param gap_um=0.368915
.include circuits/sorvane.spice
.include build/ctrl/sorvane_ctrl.spice
.include benches/top.inc

* Gear with a 0.01 fC charge tolerance, because the kit's cells switch charges of a few fC (failure
* note 'Transistor-level control logic in ngspice'); the current tolerance stays at its default of 1
* pA, with which a deck at slow ran past a stop that it met at 0.01 pA (failure note 'Time-step
* stops at the logic's inputs at slow'); KLU takes the same steps as the default solver, about a
* tenth faster (297 against 326 CPU s over the first 1.6 us at tt); rshunt gives every node 1 pS to
* ground, as in the co-simulated benches (failure note 'Single stops of the co-simulated converter
* benches at logic edges'), and adds under 20 nA to the supply current
.options method=gear chgtol=1e-17 klu rshunt=1e12

.csparam pd_level={vddd}
.csparam pd_first={pd_release}
.csparam pd_second={pd_return}
.csparam pd_third={pd_again}
.tran 1n 16u 0 5n
.control
set num_threads=1

* second release
* the shared PD source has one release, so its corners are replaced with the same edges and one more
let level = pd_level
let release = pd_first
let release_end = pd_first + 2e-9
let request = pd_second
let request_end = pd_second + 2e-9
let again = pd_third
let again_end = pd_third + 2e-9
alter @vpd[pwl] = [ 0 0 50e-9 $&level $&release $&level $&release_end 0 $&request 0 $&request_end $&level $&again $&level $&again_end 0 ]

save v(clk) v(pd) v(fout) v(xdut.d_int_rst) v(xdut.ck1) v(xdut.ck2) v(xdut.xpwr.hdr_g)
run
set wr_singlescale
set wr_vecnames
wrdata pd_midramp.txt v(clk) v(pd) v(fout) v(xdut.d_int_rst) v(xdut.ck1) v(xdut.ck2) v(xdut.xpwr.hdr_g)
.endc
.end
