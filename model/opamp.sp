* op-amp B in unity gain as in the integrator's reset, and open loop for its DC gain
vvdda vdda 0 {vdd}
vr1s vr1s 0 1.6
rvr1 vr1s vr1 50
vhigh high 0 {vdd}
iibf 0 ibf 10u
iibo 0 ibo 10u

* reset: the second Miller capacitor is in
xfollow vdda 0 vr1 follow follow ibf high 0 0 high opamp
cfollow follow 0 4p

* open loop, closed for DC through 1 GH with the output at 2.0 V, halfway up a ramp
vac inp vr1 dc 0 ac 1
xopen vdda 0 inp inn out ibo 0 high 0 high opamp
vlevel out out_level 0.4
lbreak out_level inn 1G
cbreak inn 0 1
cload out 0 4p

.options rshunt=1e12
.control
set num_threads=1
op
let offset_v = v(follow) - v(vr1)
print offset_v
ac lin 1 1 1
let gain = mag(v(out) / (v(inp) - v(inn)))
print gain
.endc
