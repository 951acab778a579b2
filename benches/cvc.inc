* capacitance-to-voltage converter with its drivers, bias and integrator load, shared by the cvc benches
.include benches/sensor.inc

.subckt cvc_path vdda vss vddd vr1 vr2 d_ck1 d_ck2 d_ck2a d_rst d_hx d_pd cx_drv cx_sns vc
XLS1 vdda vss vddd d_ck1 CK1 CK1_B vss vss level_shifter
XLS2 vdda vss vddd d_ck2 CK2 CK2_B vss vss level_shifter
XLS2A vdda vss vddd d_ck2a CK2A CK2A_B vss vss level_shifter
XLSR vdda vss vddd d_rst RST RST_B vss vss level_shifter
XLSH vdda vss vddd d_hx HX HX_B vss vss level_shifter
XLSP vdda vss vddd d_pd PDA PDA_B vss vss level_shifter
XBIAS vdda vss PDA PDA_B IBA IBB IBC bias
XOPA vdda vss vr1 cx_sns vc IBA CK2 CK2_B PDA PDA_B opamp
XSW vdda vss vr1 vr2 cx_drv cx_sns vc CR_FAR CF_FAR CK1 CK1_B CK2 CK2_B CK2A CK2A_B cvc_switch
XCAP cx_sns CR_FAR CF_FAR vss cvc_caps

* integrator as the load, reset every cycle so that C1 and C1H both sample
XINTSW vdda vss vr1 vc XB VO C1L C1R C1HL C2R CK1 CK1_B CK2 CK2_B RST RST_B HX HX_B int_switch
XINTCAP C1L C1R C1HL XB C2R vss int_caps
XOPB vdda vss vr1 XB VO IBB RST RST_B PDA PDA_B opamp

* comparator preamp load on the integrator output, and the bias output it takes
XCMP vdda vss vddd VO vr1 IBC vss vdda vss vdda TRIP comparator
.ends cvc_path

* the kit's MOS charges are a few fC at the logic-level nodes, below the default charge
* tolerance of 10 fC, so the time step would not follow their edges (see the note on
* simulator tolerances in doc/failures); Gear with 0.01 fC and 10 fA tolerances
.options method=gear chgtol=1e-17 abstol=1e-14

* supplies from zero, VDDD first
VDDA vdda 0 pwl(0 0 50n 0 150n {vdd})
VDDD vddd 0 pwl(0 0 50n {vddd})

* phases of the 16 MHz control logic at VDDD level, through 100 ohm with 2 ns edges
* ck2, ck2a and rst hold the safe state while the supplies ramp and the bias starts, and the phases
* run from slot 0 at 1.2 us; the sampled ck1 at 1.7 us comes after the bias start, which takes up to
* 1.54 us, and after one whole cycle;
* switching phases during the start cost half as much CPU time again for offsets within 2 uV at tt
* (failure note 'CPU time of the test run')
VCK1 ck1s 0 pulse(0 {vddd} 1.2u 2n 2n 185.5n 500n)
RCK1 ck1s ck1 100
VCK2 ck2s ck2h pulse(0 {vddd} 1.45u 2n 2n 185.5n 500n)
VCK2H ck2h 0 pwl(0 0 50n {vddd} 1.1355u {vddd} 1.1375u 0)
RCK2 ck2s ck2 100
VCK2A ck2as ck2ah pulse(0 {vddd} 1.45u 2n 2n 154.25n 500n)
VCK2AH ck2ah 0 pwl(0 0 50n {vddd} 1.10425u {vddd} 1.10625u 0)
RCK2A ck2as ck2a 100
VRST rsts rsth pulse(0 {vddd} 1.2u 2n 2n 185.5n 500n)
VRSTH rsth 0 pwl(0 0 50n {vddd} 1.1355u {vddd} 1.1375u 0)
RRST rsts rst 100
VHX hxs 0 pulse(0 {vddd} 1.45u 2n 2n 185.5n 500n)
RHX hxs hx 100
VPD pds 0 0
RPD pds pd 100

* unit capacitor of the C_R and C_F arrays, charged by 1 V to read its value at this corner
VUNIT unit_top 0 pwl(0 0 10n 0 110n 1)
XUNIT unit_top 0 cap_cmim w=25.77u l=25.77u
