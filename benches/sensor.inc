* pressure sensor as parallel plates of 1 mm2 whose gap moves with pressure
.subckt sensor drv sns gap_um=0.73783
.param eps0=8.854e-12 plate=1e-6
CPLATES drv sns {eps0*plate/(gap_um*1e-6)}
.ends sensor
