sorvane converter at Cx = 24 pF with the control logic as transistors
* the chip starts in power-down, PD is released at 300 ns, and the run stops at the second FOUT edge
.param pd_release=300n pd_return=1 rref=50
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
* benches at logic edges'), and adds under 20 nA to the supply current; cshunt gives every node 1 fF
* to ground, a stand-in for the wiring that no node of a chip lacks, without which the slow process
* stopped at a clock edge with a too-small time step (failure note 'Time-step stops at the logic's
* inputs at slow'). trtol stays at its default of 7. With 10, which had taken a tenth less CPU time,
* the typical run stopped with a too-small time step at a CLK edge 1.88 us in once the VDDD detector
* and the delayed OR enable were added, and a copy without the delay stopped 0.30 us in with only its
* end time shortened (runs converter_gates-tt and converter_gates-tt-norc).
.options method=gear chgtol=1e-17 klu rshunt=1e12 cshunt=1e-15

.csparam fout_half={vddd/2}
.tran 1n 7.9u 0 5n
.control
set num_threads=1
save v(clk) v(pd) v(fout) v(xdut.d_int_rst) i(vdda) i(vddd) v(unit_top) i(vunit) v(kcx) v(vr1s) v(vr2s) v(vcrs)

* first and second trips
* every simulated microsecond costs 3 to 4 CPU minutes, so the record ends once the two judged ramps and
* the whole cycles between their trips are in; 7.9 us only bounds a run that never trips
* a run that stops on its own is not resumed, because resume would start it again from zero
let half = fout_half
stop when v(fout) > $&half
run
let last = length(time) - 1
if v(fout)[last] > half
  delete all
  stop when v(fout) < $&half
  resume
end

set wr_singlescale
set wr_vecnames
wrdata converter.txt v(clk) v(pd) v(fout) v(xdut.d_int_rst) i(vdda) i(vddd) v(unit_top) i(vunit) v(kcx) v(vr1s) v(vr2s) v(vcrs)
.endc
.end
