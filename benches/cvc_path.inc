* capacitance-to-voltage converter with its drivers, bias and integrator load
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
