bias start-up from a vdda ramp and from power-down release

* vdda ramps over 1 us from zero, vddd is up before it
vvdda vdda 0 pwl(0 0 0.5u 0 1.5u {vdd})
vvddd vddd 0 {vddd}

* bias_pd from the logic through its own shifter, asserted 12 to 16 us
vpd pd_src 0 pulse(0 {vddd} 12u 2n 2n 4u 100u)
rpd pd_src pd_in 100
xshift vdda 0 vddd pd_in pd pd_b level_shifter

xdut vdda 0 pd pd_b iba ibb ibc bias

* diode loads of op-amp a, op-amp b and the preamp, gm/id 9 at l=1u and 10 uA
* Each returns through its own 0 V source, which reads the output current.
xloada iba iba reta 0 sg13_hv_nmos w=5u l=1u ng=1
xloadb ibb ibb retb 0 sg13_hv_nmos w=5u l=1u ng=1
xloadc ibc ibc retc 0 sg13_hv_nmos w=5u l=1u ng=1
vreta reta 0 0
vretb retb 0 0
vretc retc 0 0

* trapezoidal integration rings on the supply current of the psp models
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(pd) v(xdut.start) i(vreta) i(vretb) i(vretc) i(vvdda)
tran 10n 28u 0 20n
wrdata bias_start.txt v(vdda) v(pd) v(xdut.start) i(vreta) i(vretb) i(vretc) i(vvdda)
.endc

.end
