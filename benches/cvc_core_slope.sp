cvc_slope on the drawn core: op-amp, CVC switches and C_R/C_F array, from Cx = 8 to 24 pF

* one converter: the drawn cells, the sensor and its 5 pF as bench capacitors, and the integrator's
* C1 and C1H behind kit switches as the load, sampled in ck1 and cleared to VR1 in ck2
.subckt core vdda vr1 vr2 ib ck1 ck1_b ck2 ck2_b ck2a ck2a_b pd pd_b vc cx=8p
XOPA vdda 0 vr1 x vc ib ck2 ck2_b pd pd_b opamp
XSW vdda 0 vr1 vr2 drv x vc cr_far cf_far ck1 ck1_b ck2 ck2_b ck2a ck2a_b cvc_switch
XCAP x cr_far cf_far 0 cvc_caps
CX drv x {cx}
CPAR x 0 5p
XLOADN vc ck1 load 0 sg13_hv_nmos w=16u l=0.45u ng=4
XLOADP vc ck1_b load vdda sg13_hv_pmos w=32u l=0.4u ng=4
XCLEARN load ck2 vr1 0 sg13_hv_nmos w=12u l=0.45u ng=2
XCLEARP load ck2_b vr1 vdda sg13_hv_pmos w=6u l=0.4u ng=2
XC1 load vr1 cap_cmim w=40.77u l=40.77u
XC1H load vr1 cap_cmim w=28.8u l=28.8u
.ends core

* Gear with 0.01 fC and 10 fA tolerances, so the time step follows the switches' small charges
.options method=gear chgtol=1e-17 abstol=1e-14

* supplies and references through 50 ohm
VDDA vdda 0 {vdd}
VR1S vr1s 0 1.6
RVR1 vr1s vr1 50
VR2S vr2s 0 2.1
RVR2 vr2s vr2 50

* power-down held low through 100 ohm
VPD pds 0 0
RPD pds pd 100
VPDB pdbs 0 {vdd}
RPDB pdbs pd_b 100

* the control logic's ck1 at VDDD level, which the measurement samples on its falling edge
VCK1 ck1 0 pulse(0 {vddd} 200n 2n 2n 185.5n 500n)

* switch phases at VDDA level, 2 ns behind the logic as after the level shifters, through 100 ohm
* the run starts in the safe state, ck2 and ck2a high, so that every plate has a DC path
VSCK1 sck1s 0 pulse(0 {vdd} 202n 2n 2n 185.5n 500n)
RSCK1 sck1s sck1 100
VSCK1B sck1bs 0 pulse({vdd} 0 202n 2n 2n 185.5n 500n)
RSCK1B sck1bs sck1_b 100
VSCK2 sck2s 0 pulse({vdd} 0 139.5n 2n 2n 310.5n 500n)
RSCK2 sck2s sck2 100
VSCK2B sck2bs 0 pulse(0 {vdd} 139.5n 2n 2n 310.5n 500n)
RSCK2B sck2bs sck2_b 100
VSCK2A sck2as 0 pulse({vdd} 0 108.25n 2n 2n 341.75n 500n)
RSCK2A sck2as sck2a 100
VSCK2AB sck2abs 0 pulse(0 {vdd} 108.25n 2n 2n 341.75n 500n)
RSCK2AB sck2abs sck2a_b 100

* two converters, each with its own 10 uA bias
IIB8 0 ib8 10u
XCORE8 vdda vr1 vr2 ib8 sck1 sck1_b sck2 sck2_b sck2a sck2a_b pd pd_b vc8 core cx=8p
IIB24 0 ib24 10u
XCORE24 vdda vr1 vr2 ib24 sck1 sck1_b sck2 sck2_b sck2a sck2a_b pd pd_b vc24 core cx=24p

* unit capacitor of the C_R and C_F arrays, charged by 1 V to read its value at this corner
VUNIT unit_top 0 pwl(0 0 10n 0 110n 1)
XUNIT unit_top 0 cap_cmim w=25.77u l=25.77u

.tran 1n 2.2u 0 5n
.control
* one thread a run: ngspice's OpenMP default is two
set num_threads=1
save v(ck1) v(vc8) v(vc24) v(vr1s) v(vr2s) v(unit_top) i(vunit)
run
set wr_singlescale
set wr_vecnames
wrdata cvc_slope.txt v(ck1) v(vc8) v(vc24) v(vr1s) v(vr2s) v(unit_top) i(vunit)
.endc
.end
