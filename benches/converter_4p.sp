sorvane converter at Cx = 4 pF with the control logic co-simulated
* starts unpowered in power-down, PD is released at 300 ns, and the run stops at the second FOUT edge
* 4 pF at a gap of 2.2135 um, where a ramp lasts 31 cycles at tt and about 51 at slow
.param pd_release=0.3u pd_return=1 rref=50
.param gap_um=2.2135
.include circuits/sorvane.spice
.include benches/ctrl_cosim.inc
.include benches/top.inc
.include benches/converter.inc
.tran 1n 70u 0 5n
.end
