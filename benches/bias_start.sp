bias start-up from a vdda ramp and from power-down release

* vdda ramps over 1 us from zero, vddd is up before it
vvdda vdda 0 pwl(0 0 0.5u 0 1.5u {vdd})
vvddd vddd 0 {vddd}

* bias_pd from the logic through its own shifter, asserted 12 to 16 us
vpd pd_src 0 pulse(0 {vddd} 12u 2n 2n 4u 100u)
rpd pd_src pd_in 100
xshift vdda 0 vddd pd_in pd pd_b 0 0 level_shifter

xdut vdda 0 pd pd_b iba ibb ibc bias

* diode loads of op-amp a, op-amp b and the preamp, gm/id 9 at l=1u and 10 uA
* Each returns through its own 0 V source, which reads the output current.
xloada iba iba reta 0 sg13_hv_nmos w=5u l=1u ng=1
xloadb ibb ibb retb 0 sg13_hv_nmos w=5u l=1u ng=1
xloadc ibc ibc retc 0 sg13_hv_nmos w=5u l=1u ng=1
vreta reta 0 0
vretb retb 0 0
vretc retc 0 0

* design current at this process, supply and temperature, from the beta-multiplier equation
* VSG(I, one unit) = I R + VSG(I, four units) solved on replicas of m3, m4 and the resistor; the
* swept sink and its two copies are bench elements that carry the same current I through each replica
vdes vdes 0 {vdd}
xdes1 d1 d1 vdes vdes sg13_hv_pmos w=7.5u l=2u ng=1
xdes4a d4 d4 vdes vdes sg13_hv_pmos w=7.5u l=2u ng=1
xdes4b d4 d4 vdes vdes sg13_hv_pmos w=7.5u l=2u ng=1
xdes4c d4 d4 vdes vdes sg13_hv_pmos w=7.5u l=2u ng=1
xdes4d d4 d4 vdes vdes sg13_hv_pmos w=7.5u l=2u ng=1
xdesr vdes rr 0 rppd w=1u l=49u b=3
ides d1 sink 0
vsense sink 0 0
fdes4 d4 0 vsense 1
fdesr rr 0 vsense 1

* trapezoidal integration rings on the supply current of the psp models
.options method=gear reltol=1e-4

.control
* one thread a run: ngspice's OpenMP default is two
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) v(pd) v(xdut.start) i(vreta) i(vretb) i(vretc) i(vvdda)
tran 10n 28u 0 20n
wrdata bias_start.txt v(vdda) v(pd) v(xdut.start) i(vreta) i(vretb) i(vretc) i(vvdda)
save v(vdes) v(d1) v(d4) v(rr)
dc ides 0.1u 12u 0.01u
wrdata bias_design.txt v(vdes) v(d1) v(d4) v(rr)
.endc

.end
