sorvane converter at Cx = 24 pF waking with its floating nodes at ground
* PD is released at 2.3 us, after 2 us in power-down with VDDA up, and the run stops at the second FOUT edge
.param pd_release=2.3u pd_return=1 rref=50 rail=0
.param gap_um=0.368915
.include circuits/sorvane.spice
.include benches/ctrl_cosim.inc
.include benches/top.inc
.include benches/drifted_nodes.inc
.include benches/converter.inc
.tran 1n 9.5u 0 5n
.end
