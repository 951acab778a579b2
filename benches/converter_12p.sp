sorvane converter at Cx = 12 pF with the control logic co-simulated
* starts unpowered in power-down, PD is released at 300 ns, and the run stops at the second FOUT edge
* 12 pF at a gap of 0.73783 um
.param pd_release=0.3u pd_return=1 rref=50
.param gap_um=0.73783
.include circuits/sorvane.spice
.include benches/ctrl_cosim.inc
.include benches/top.inc
.include benches/converter.inc
.tran 1n 10.5u 0 5n
.end
