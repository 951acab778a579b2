* whole converter from power-down release over three ramps, shared by the converter benches
.param pd_return=1
.include benches/top.inc

.control
save v(clk) v(pd) v(fout) v(xdut.d_int_rst) i(vdda) i(vddd) v(unit_top) i(vunit) v(kcx) v(vr1s) v(vr2s) v(vcrs)
run
set wr_singlescale
set wr_vecnames
wrdata converter.txt v(clk) v(pd) v(fout) v(xdut.d_int_rst) i(vdda) i(vddd) v(unit_top) i(vunit) v(kcx) v(vr1s) v(vr2s) v(vcrs)
.endc
