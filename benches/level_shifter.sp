level shifter delay and skew into two switch gates

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* 2 MHz phase from the logic, through 100 ohm
vin in_src 0 pulse(0 {vddd} 100n 2n 2n 248n 500n)
rin in_src in 100

xdut vdda 0 vddd in out out_b 0 0 level_shifter

* gates of one transmission gate at its largest
cout out 0 0.5p
coutb out_b 0 0.5p

.options method=gear reltol=1e-4

.control
* one thread a run: ngspice's OpenMP default is two
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out) v(out_b) v(vdda) v(vddd) i(vvdda) i(vvddd)
tran 0.1n 1.1u
wrdata level_shifter.txt v(in) v(out) v(out_b) v(vdda) v(vddd) i(vvdda) i(vvddd)
.endc

.end
