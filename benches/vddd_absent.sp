sorvane with VDDA and the references up and VDDD held at 0 V, Cx = 24 pF, control logic as transistors
* the logic supply is off, so VDDD and the pin drivers' supply stay at 0 V and CLK, RST_N and PD with
* them, while VDDA and the references ramp as in the other benches
.param pd_release=300n pd_return=1 rref=50
.param gap_um=0.368915
.include circuits/sorvane.spice
.include build/ctrl/sorvane_ctrl.spice
.include benches/top.inc

* Gear with a 0.01 fC charge tolerance, as in the other transistor-logic benches (failure note
* 'Transistor-level control logic in ngspice'). No rshunt, because its 1 pS a node would add to the
* currents.
.options method=gear chgtol=1e-17 klu

.tran 10n 4u
.control
set num_threads=1
alter @vddd[pwl] = [ 0 0 1e-6 0 ]
alter @vdrv[pwl] = [ 0 0 1e-6 0 ]
save v(vddd) v(vdda) v(clk) i(vdda) i(vddd) i(vr1s) i(vr2s) i(vcrs)
run
set wr_singlescale
set wr_vecnames
wrdata vddd_absent.txt v(vddd) v(vdda) v(clk) i(vdda) i(vddd) i(vr1s) i(vr2s) i(vcrs)
.endc
.end
