sorvane power-down current with CLK running
* PD is released at 300 ns and the phases and the bias run from 0.66 us; PD returns at 0.7 us, in time
* for the first slot 3 near 1 us, and the current is averaged over the last microsecond, from 1.5 us after
* the header opens
.param pd_release=300n pd_return=700n rref=50
.param gap_um=0.73783
.include circuits/sorvane.spice
.include build/ctrl/sorvane_ctrl.spice
.include benches/top.inc

* Gear with a 0.01 fC charge tolerance, because the kit's cells switch charges of a few fC (failure
* note 'Transistor-level control logic in ngspice'); the current tolerance stays at its default of 1
* pA, as in converter_gates (failure note 'Time-step stops at the logic's inputs at slow'); no
* rshunt, whose 1 pS a node would add to the power-down current. trtol stays at its default of 7, as
* in converter_gates: with 10, which had taken a ninth less CPU time, the slow corner stopped with a
* too-small time step on the bench's clock driver 1.05 us in, at the header's turn-off, on the circuit
* of commit 75c6eac (run sorvane; failure note 'CPU time of the test run')
.options method=gear chgtol=1e-17 klu

.tran 1n 3.8u 0 5n
.control
set num_threads=1
save v(pd) v(xdut.xpwr.hdr_g) v(xdut.vdds) i(vdda) i(vddd)
run
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt v(pd) v(xdut.xpwr.hdr_g) v(xdut.vdds) i(vdda) i(vddd)
.endc
.end
