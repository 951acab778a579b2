sorvane converter at Cx = 24 pF
* 24 pF at a gap of 0.368915 um
.param gap_um=0.368915
.include circuits/sorvane.spice
.include build/ctrl/sorvane_ctrl.spice
.include benches/converter.inc
.tran 1n 7.7u 0 5n
.end
