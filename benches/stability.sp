stability: loop gain of op-amps A and B in their amplify, reset and transfer phases, on the real switches

* the loop gain comes from middlebrook's double injection at the inverting input, voltage in one
* copy of the front end and current in another, so that it holds whatever the impedances there
* every copy has its own references, so that all of them run in one AC sweep without coupling
.subckt frontend vdda ck1 ck1_b ck2 ck2_b ck2a ck2a_b rst rst_b hx hx_b
+ cx=24p voltage_a=0 current_a=0 voltage_b=0 current_b=0 level_a=0 level_b=0

* references through 50 ohm, and the 10 uA bias of each op-amp
vvr1 vr1_src 0 1.6
rvr1 vr1_src vr1 50
vvr2 vr2_src 0 2.1
rvr2 vr2_src vr2 50
iiba 0 iba 10u
iibb 0 ibb 10u

* op-amp A with the CVC: the sensor and its 5 pF, C_R and C_F, the switches
xopa vdda 0 vr1 inna vc iba ck2 ck2_b 0 vdda opamp
vinja inna x dc 0 ac {voltage_a}
iinja 0 x dc 0 ac {current_a}
ccx cx_drv x {cx}
ccs x 0 5p
xcaps x cr_far cf_far 0 cvc_caps
xswitch vdda 0 vr1 vr2 cx_drv x vc cr_far cf_far ck1 ck1_b ck2 ck2_b ck2a ck2a_b cvc_switch

* op-amp B with the integrator, driving the comparator preamp input
xopb vdda 0 vr1 innb outb ibb rst rst_b 0 vdda opamp
vinjb innb xb dc 0 ac {voltage_b}
iinjb 0 xb dc 0 ac {current_b}
xicaps c1l c1r c1hl xb c2r 0 int_caps
xiswitch vdda 0 vr1 vc xb outb c1l c1r c1hl c2r ck1 ck1_b ck2 ck2_b rst rst_b hx hx_b int_switch

* estimated preamp input (90/1 um nmos gate) and wire load on the integrator output
cpreamp outb 0 0.3p

* DC paths for summing nodes that only capacitors hold, open above 0.1 Hz
* the sources set each output where its phase leaves it
vlevela vc vc_level {level_a}
lbreaka vc_level x 1T
vlevelb outb outb_level {level_b}
lbreakb outb_level xb 1T
.ends frontend

vvdda vdda 0 {vdd}

* A in ck1 at Cx = 24 and 4 pF, in the cycle after a trip so that C1 and C1H both load VC
xv_a_ck1_24p vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda frontend cx=24p voltage_a=1 level_a=0.525
xi_a_ck1_24p vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda frontend cx=24p current_a=1 level_a=0.525
xv_a_ck1_4p vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda frontend cx=4p voltage_a=1 level_a=0.025
xi_a_ck1_4p vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda frontend cx=4p current_a=1 level_a=0.025

* A in ck2 at 24 pF, closed by M5 with the second miller capacitor in
xv_a_ck2_24p vdda 0 vdda vdda 0 vdda 0 0 vdda 0 vdda frontend cx=24p voltage_a=1 level_b=0.5
xi_a_ck2_24p vdda 0 vdda vdda 0 vdda 0 0 vdda 0 vdda frontend cx=24p current_a=1 level_b=0.5

* B in transfer with C1 onto the summing node and C2 in feedback
* C1H stays out, which leaves the larger feedback factor
xv_b_transfer vdda 0 vdda vdda 0 vdda 0 0 vdda 0 vdda frontend cx=24p voltage_b=1 level_b=0.5
xi_b_transfer vdda 0 vdda vdda 0 vdda 0 0 vdda 0 vdda frontend cx=24p current_b=1 level_b=0.5

* B in reset, unity gain through the reset switch with the second miller capacitor in
xv_b_reset vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda frontend cx=24p voltage_b=1 level_a=0.525
xi_b_reset vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda frontend cx=24p current_b=1 level_a=0.525

* plates that the phase leaves open (the second miller capacitor, C1H) float, so every node gets
* 1e12 ohm to ground to give the operating point a solution
.options rshunt=1e12

.control
* one thread a run: ngspice's OpenMP default is two
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach case a_ck1_24p a_ck1_4p a_ck2_24p
  save v(xv_{$case}.x) v(xv_{$case}.inna) i(v.xi_{$case}.vinja)
end
foreach case b_transfer b_reset
  save v(xv_{$case}.xb) v(xv_{$case}.innb) i(v.xi_{$case}.vinjb)
end
ac dec 40 1 1g

* loop gain from the voltage and current ratios
foreach case a_ck1_24p a_ck1_4p a_ck2_24p
  let voltage_ratio = -v(xv_{$case}.x) / v(xv_{$case}.inna)
  let forward = -i(v.xi_{$case}.vinja)
  let current_ratio = (1 - forward) / forward
  let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let {$case}_re = real(loop)
  let {$case}_im = imag(loop)
end
foreach case b_transfer b_reset
  let voltage_ratio = -v(xv_{$case}.xb) / v(xv_{$case}.innb)
  let forward = -i(v.xi_{$case}.vinjb)
  let current_ratio = (1 - forward) / forward
  let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let {$case}_re = real(loop)
  let {$case}_im = imag(loop)
end

wrdata stability.txt a_ck1_24p_re a_ck1_24p_im a_ck1_4p_re a_ck1_4p_im a_ck2_24p_re a_ck2_24p_im
+ b_transfer_re b_transfer_im b_reset_re b_reset_im
.endc
.end
