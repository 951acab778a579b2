sorvane converter at Cx = 24 pF with VDDA and XDUT swapped in the bench
* the harness is benches/top.inc with those two lines exchanged, written by make converter-robustness
* 24 pF at a gap of 0.368915 um
.param pd_release=0.3u pd_return=1 rref=50
.param gap_um=0.368915
.include circuits/sorvane.spice
.include benches/ctrl_cosim.inc
.include build/records/top_reordered.inc
.include benches/converter.inc
.tran 1n 7.5u 0 5n
.end
