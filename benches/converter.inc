* integration and record of the converter benches, after the bench harness

* Gear, with the decks' 5 ns maximum step, because trapezoidal integration and longer steps out of
* the unpowered start stopped these runs (failure note 'Time-step stops of the co-simulated
* converter benches'); rshunt gives every node 1 pS to ground, because nodes held only by
* capacitors and off switches stopped single runs at logic edges (failure note 'Single stops of
* the co-simulated converter benches at logic edges')
.options method=gear rshunt=1e12

.control
* one thread a run: ngspice's OpenMP default is two
set num_threads=1
save v(clk) v(pd) v(fout) v(xdut.d_int_rst) i(vdda) i(vddd) v(unit_top) i(vunit) v(kcx) v(vr1s) v(vr2s) v(vcrs)
* the run stops at the second FOUT edge, which ends the second judged ramp, so the .tran end only bounds
* a run that counts more steps; the levels lie beyond VDDD/2 at every corner, so the edge is in the record
stop when v(fout) > 0.8
run
if v(fout)[length(v(fout)) - 1] > 0.8
  delete all
  stop when v(fout) < 0.3
  resume
end
set wr_singlescale
set wr_vecnames
wrdata converter.txt v(clk) v(pd) v(fout) v(xdut.d_int_rst) i(vdda) i(vddd) v(unit_top) i(vunit) v(kcx) v(vr1s) v(vr2s) v(vcrs)
.endc
