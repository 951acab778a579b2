* CVC and integrator chains at five sensor values, and the integrator alone from two held VC levels
* Slot 0 of cycle 0 falls at 250 ns. Cycle 0 is the reset cycle and cycle 1 a plain transfer. The output
* is read in slot 7, where the comparator decides.
* The chains' reset cycles run without C1H, so that the plain transfer starts one step above VR1, below VCR as
* in the converter. After a C1H transfer at 24 pF and fast the output already lies above VCR, where the
* converter has tripped, and the plain transfer from there took op-amp B's reset plate past VDDA.
.include benches/sensor.inc

vvdda vdda 0 {vdd}
vr1s vr1s 0 1.6
rvr1 vr1s vr1 50
vr2s vr2s 0 2.1
rvr2 vr2s vr2 50
cvr1 vr1 0 1p
cvr2 vr2 0 1p

* switch gates at VDDA level, true and complement, through 100 ohm with 2 ns edges
* a phase with start=1 is high in the safe state from the operating point until its release at hold
.subckt phase out out_b delay=0 width=185.5n count=2 pulses=1 start=0 hold=10n
vtrue true held pulse(0 {vdd*pulses} {delay} 2n 2n {width} 500n {count})
vtrueheld held 0 pwl(0 {vdd*start} {hold} {vdd*start} {hold+2n} 0)
rtrue true out 100
vcomp comp comp_held pulse(0 {-vdd*pulses} {delay} 2n 2n {width} 500n {count})
vcompheld comp_held 0 pwl(0 {vdd*(1-start)} {hold} {vdd*(1-start)} {hold+2n} {vdd})
rcomp comp out_b 100
.ends phase

* integrator with op-amp B, its phases and its bias; in reset through the ck1 of cycle 0
.subckt integrator vdda vr1 vc vo half=1
xck1 CK1 CK1_B phase delay=250n
xck2 CK2 CK2_B phase delay=500n start=1 hold=185.5n
xrst RST RST_B phase pulses=0 start=1 hold=437.5n
xhx HX HX_B phase delay=500n count=1 pulses={half}
vpd pd 0 0
vpdb pdb 0 {vdd}
iib 0 ib 10u
xsw vdda 0 vr1 vc xb vo c1l c1r c1hl c2r CK1 CK1_B CK2 CK2_B RST RST_B HX HX_B int_switch
xcap c1l c1r c1hl xb c2r 0 int_caps
xopb vdda 0 vr1 xb vo ib RST RST_B pd pdb opamp
cwvo vo 0 50f
.ends integrator

* capacitance-to-voltage converter with op-amp A, loaded by the integrator
.subckt chain vdda vr1 vr2 vc vo gap_um=1
xsns drv sns sensor gap_um={gap_um}
cpar sns 0 5p
xck1 CK1 CK1_B phase delay=250n
xck2 CK2 CK2_B phase delay=500n start=1 hold=185.5n
xck2a CK2A CK2A_B phase delay=500n width=154.25n start=1 hold=154.25n
vpd pd 0 0
vpdb pdb 0 {vdd}
iib 0 ib 10u
xopa vdda 0 vr1 sns vc ib CK2 CK2_B pd pdb opamp
xsw vdda 0 vr1 vr2 drv sns vc cr_far cf_far CK1 CK1_B CK2 CK2_B CK2A CK2A_B cvc_switch
xcap sns cr_far cf_far 0 cvc_caps
cwvc vc 0 80f
xint vdda vr1 vc vo integrator half=0
.ends chain

* sensor gaps for 4, 8, 16, 20 and 24 pF
xc4 vdda vr1 vr2 vc4 vo4 chain gap_um=2.2135
xc8 vdda vr1 vr2 vc8 vo8 chain gap_um=1.106750
xc16 vdda vr1 vr2 vc16 vo16 chain gap_um=0.553375
xc20 vdda vr1 vr2 vc20 vo20 chain gap_um=0.4427
xc24 vdda vr1 vr2 vc24 vo24 chain gap_um=0.368917

* held VC levels 100 and 400 mV above VR1
vlow vlows 0 1.7
rlow vlows vclow 50
vhigh vhighs 0 2.0
rhigh vhighs vchigh 50
xlow vdda vr1 vclow volow integrator
xhigh vdda vr1 vchigh vohigh integrator

* unit capacitor of the C_R and C_F arrays, charged by 1 V to read its value at this corner
vunit unit_top 0 pwl(0 0 10n 0 110n 1)
xunit unit_top 0 cap_cmim w=25.77u l=25.77u

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vr1s) v(vr2s) v(vc4) v(vc8) v(vc16) v(vc20) v(vc24) v(vo4) v(vo8) v(vo16) v(vo20) v(vo24)
+ v(vclow) v(vchigh) v(volow) v(vohigh) v(unit_top) i(vunit)
tran 0.5n 1.24u 0 5n
wrdata steps.txt v(vr1s) v(vr2s) v(vc4) v(vc8) v(vc16) v(vc20) v(vc24) v(vo4) v(vo8) v(vo16) v(vo20) v(vo24)
+ v(vclow) v(vchigh) v(volow) v(vohigh) v(unit_top) i(vunit)
.endc
