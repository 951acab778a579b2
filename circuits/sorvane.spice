* sorvane converter top level
.subckt sorvane VDDA VSS VDDD VR1 VR2 VCR CX_DRV CX_SNS CLK RST_N PD FOUT

* control logic on the switched rail VDDS, and the always-on power control on VDDD
* the logic is the synthesised netlist, built by make into build/ctrl/sorvane_ctrl.spice, or its
* co-simulated RTL in the step-count benches
* logic-side nets carry a c_ prefix and isolated ones a d_ prefix, because SPICE names ignore case
XCTRL core_clk core_rst_n core_pd TRIP c_ck1 c_ck2 c_ck2a c_int_rst c_hx c_cmp_clk c_bias_pd c_fout
+ pd_ack ready VDDS VSS sorvane_ctrl
XPWR VDDD VSS VDDS CLK RST_N PD core_clk core_rst_n core_pd pd_ack ready
+ c_ck1 c_ck2 c_ck2a c_int_rst c_hx c_cmp_clk c_bias_pd c_fout
+ d_ck1 d_ck2 d_ck2a d_int_rst d_hx d_cmp_clk d_bias_pd FOUT power_control

* vddd detector
* With VDDA within its operating range, HOLD is high while VDDD is absent and sets every shifter to
* the safe state, so either supply may come first and VDDD may be switched off with VDDA up. While VDDA
* ramps up from zero the shifters are undefined until HOLD can hold them, and CK1 and CK2 can join VR1
* to VR2.
XVDDDET VDDA VSS VDDD HOLD vddd_detector

* level shifters, one a phase, each held at its safe level
XLSCK1 VDDA VSS VDDD d_ck1 CK1 CK1_B HOLD VSS level_shifter
XLSCK2 VDDA VSS VDDD d_ck2 CK2 CK2_B VSS HOLD level_shifter
XLSCK2A VDDA VSS VDDD d_ck2a CK2A CK2A_B VSS HOLD level_shifter
XLSRST VDDA VSS VDDD d_int_rst RST RST_B VSS HOLD level_shifter
XLSHX VDDA VSS VDDD d_hx HX HX_B HOLD VSS level_shifter
XLSCMP VDDA VSS VDDD d_cmp_clk CMP CMP_B HOLD VSS level_shifter
XLSPD VDDA VSS VDDD d_bias_pd PDA PDA_B VSS HOLD level_shifter

* bias
XBIAS VDDA VSS PDA PDA_B IBA IBB IBC bias

* capacitance-to-voltage converter
* op-amp A takes its second Miller capacitor in ck2, after M5 has closed the loop
XOPA VDDA VSS VR1 CX_SNS VC IBA CK2 CK2_B PDA PDA_B opamp
XCVCSW VDDA VSS VR1 VR2 CX_DRV CX_SNS VC CR_FAR CF_FAR CK1 CK1_B CK2 CK2_B CK2A CK2A_B cvc_switch
XCVCCAP CX_SNS CR_FAR CF_FAR VSS cvc_caps

* integrator
XINTSW VDDA VSS VR1 VC XB VO C1L C1R C1HL C2R CK1 CK1_B CK2 CK2_B RST RST_B HX HX_B int_switch
XINTCAP C1L C1R C1HL XB C2R VSS int_caps
XOPB VDDA VSS VR1 XB VO IBB RST RST_B PDA PDA_B opamp

* comparator, cleared with the bias off
XCMP VDDA VSS VDDD VO VCR IBC CMP CMP_B PDA PDA_B TRIP comparator

* estimated wire loads of the top-level routing
CWCK1 CK1 VSS 60f
CWCK1B CK1_B VSS 60f
CWCK2 CK2 VSS 60f
CWCK2B CK2_B VSS 60f
CWCK2A CK2A VSS 30f
CWCK2AB CK2A_B VSS 30f
CWRST RST VSS 40f
CWRSTB RST_B VSS 40f
CWHX HX VSS 20f
CWHXB HX_B VSS 20f
CWVC VC VSS 80f
CWVO VO VSS 50f
CWTRIP TRIP VSS 20f
CWHOLD HOLD VSS 50f

* bias lines to both op-amps and the preamp, and the bias enables to all four blocks
CWIBA IBA VSS 40f
CWIBB IBB VSS 40f
CWIBC IBC VSS 30f
CWPDA PDA VSS 80f
CWPDAB PDA_B VSS 80f
CWCMP CMP VSS 20f
CWCMPB CMP_B VSS 20f

* references across the core, and the far plates between the drawn switch and capacitor cells
CWVR1 VR1 VSS 100f
CWVR2 VR2 VSS 40f
CWVCR VCR VSS 30f
CWCRFAR CR_FAR VSS 20f
CWCFFAR CF_FAR VSS 20f

* isolation outputs to the shifters beside the core
CWDCK1 d_ck1 VSS 15f
CWDCK2 d_ck2 VSS 15f
CWDCK2A d_ck2a VSS 15f
CWDRST d_int_rst VSS 15f
CWDHX d_hx VSS 15f
CWDCMP d_cmp_clk VSS 15f
CWDPD d_bias_pd VSS 15f
.ends sorvane
