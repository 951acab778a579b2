sorvane converter at Cx = 12 pF
* 12 pF at a gap of 0.73783 um
.param gap_um=0.73783
.include circuits/sorvane.spice
.include build/ctrl/sorvane_ctrl.spice
.include benches/converter.inc
.tran 1n 11u 0 5n
.end
