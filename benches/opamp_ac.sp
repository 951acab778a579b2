opamp_ac: open-loop gain of the op-amp with the CVC ck1 load at Cx = 24 pF, then power-down

.param pd_on = 0

* supplies and bias
vvdda vdda 0 {vdd}
iib 0 ib {10u * (1 - pd_on)}

* references through 50 ohm
vvr1 vr1_src 0 1.6
rvr1 vr1_src vr1 50
vvr2 vr2_src 0 2.1
rvr2 vr2_src vr2 50

* controls through 100 ohm, RST low for ck1, then PD and RST high for the safe state
vrst rst_src 0 {vdd * pd_on}
rrst rst_src rst 100
vrstb rstb_src 0 {vdd * (1 - pd_on)}
rrstb rstb_src rst_b 100
vpd pd_src 0 {vdd * pd_on}
rpd pd_src pd 100
vpdb pdb_src 0 {vdd * (1 - pd_on)}
rpdb pdb_src pd_b 100

* stimulus in series with VR1 on the non-inverting input
vac inp vr1 dc 0 ac 1

xdut vdda 0 inp inn out ib rst rst_b pd pd_b opamp

* loop broken for AC at the inverting input, closed for DC through 1 GH
* the 0.525 V source sets the output where ck1 leaves it at 24 pF, VR1 + (24 - 3)/20 x 0.5 V
vlevel out out_level 0.525
lbreak out_level inn 1G
cbreak inn 0 1

* summing node X, kept off the input so that it loads only the output, at the input's DC level
lx x inn 1T
ccx x vr1 24p
ccs x 0 5p
xcr x vr2 cap_cmim w=44.67u l=44.67u
xcf x out cap_cmim w=115.4u l=115.4u

* integrator sampling capacitors C1 and C1H, both on the output in the ck1 after a trip
xc1 out vr1 cap_cmim w=40.77u l=40.77u
xc1h out vr1 cap_cmim w=28.8u l=28.8u

* estimated wire and switch junction loads
cwout out 0 0.4p
cwx x 0 0.2p

* the second miller plate floats while RST is low, so every node gets 1e12 ohm to ground
* to give the operating point a solution
.options rshunt=1e12

.control
* one thread a run: ngspice's OpenMP default is two
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inp) v(inn) i(vvdda)

op
let idd_ua = -i(vvdda) * 1e6
print idd_ua

ac dec 40 1 1g
let a = v(out) / (v(inp) - v(inn))
let a_re = real(a)
let a_im = imag(a)
wrdata opamp_ac.txt a_re a_im

save i(vvdda) v(ib) v(xdut.mirror) v(xdut.stage1) v(vdda)
alterparam pd_on = 1
reset
op
let ipd_na = abs(i(vvdda)) * 1e9
let gate_ib = abs(v(ib))
let gate_mirror = abs(v(vdda) - v(xdut.mirror))
let gate_stage1 = abs(v(vdda) - v(xdut.stage1))
compose gates values $&gate_ib $&gate_mirror $&gate_stage1
let pd_gate_mv = 1e3 * vecmax(gates)
print ipd_na pd_gate_mv
.endc
.end
