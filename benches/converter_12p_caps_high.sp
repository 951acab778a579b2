sorvane converter at Cx = 12 pF with every cap_cmim 8% high, at the typical corner only
* the kit's typical area capacitance of 1.5 fF/um2 raised by 8%, so N_ratio is 3.945 and N must stay 4
* 12 pF at a gap of 0.73783 um
.param pd_release=0.3u pd_return=1 rref=50
.param gap_um=0.73783
.include circuits/sorvane.spice
.include benches/ctrl_cosim.inc
.include benches/top.inc
.include benches/converter.inc
.param cap_carea=1.62e-15
.tran 1n 10.5u 0 5n
.end
