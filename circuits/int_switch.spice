* integrator switches: C1 and C1H sampling and transfer, C2 offset-storing reset
* gate widths from build/sizing/switch_ron.csv (python3 sizing/switches.py); n at l=0.45u, p at l=0.4u
.subckt int_switch VDDA VSS VR1 VC XB OUT C1L C1R C1HL C2R CK1 CK1_B CK2 CK2_B RST RST_B HX HX_B

* C1 left plate to vc in ck1
* vc spans 1.6 to 2.2 V, 226 ohm at slow and 1.6 V, 290 ohm at 2.1 V
XMS1N C1L CK1 VC VSS sg13_hv_nmos w=16u l=0.45u ng=4
XMS1P C1L CK1_B VC VDDA sg13_hv_pmos w=32u l=0.4u ng=4

* C1 left plate to vr1 in ck2
XMS2N C1L CK2 VR1 VSS sg13_hv_nmos w=12u l=0.45u ng=2
XMS2P C1L CK2_B VR1 VDDA sg13_hv_pmos w=6u l=0.4u ng=2

* C1 and C1H right plates to vr1 in ck1
XMS3N C1R CK1 VR1 VSS sg13_hv_nmos w=12u l=0.45u ng=2
XMS3P C1R CK1_B VR1 VDDA sg13_hv_pmos w=6u l=0.4u ng=2

* C1 and C1H right plates to the summing node in ck2
* kept small because its channel charge lands on C2 every step; the PMOS stays, because without it
* the charge turned negative at slow, where it adds to the CVC's offset (4 pF at slow counted 55
* against a ratio of 50.19), and converter_12p stopped with a too-small time step at the crossing of
* the slow process and 125 C (failure note 'Lost step at 12 pF and tt')
XMS4N C1R CK2 XB VSS sg13_hv_nmos w=12u l=0.45u ng=2
XMS4P C1R CK2_B XB VDDA sg13_hv_pmos w=6u l=0.4u ng=2

* C1H left plate to vc during the reset ck1
XMH1N C1HL RST VC VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMH1P C1HL RST_B VC VDDA sg13_hv_pmos w=16u l=0.4u ng=2

* C1H left plate to vr1 in the following ck2
XMH2N C1HL HX VR1 VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMH2P C1HL HX_B VR1 VDDA sg13_hv_pmos w=4u l=0.4u ng=2

* C2 output plate to the output, except in reset
* inside the integrating loop up to 2.45 V, 150 ohm at slow
XMS5N C2R RST_B OUT VSS sg13_hv_nmos w=24u l=0.45u ng=4
XMS5P C2R RST OUT VDDA sg13_hv_pmos w=48u l=0.4u ng=8

* C2 output plate to vr1 in reset
XMS6N C2R RST VR1 VSS sg13_hv_nmos w=12u l=0.45u ng=2
XMS6P C2R RST_B VR1 VDDA sg13_hv_pmos w=6u l=0.4u ng=2

* output to the summing node in reset, op-amp B in unity gain
* 294 ohm at slow against 4 pF on XB; the PMOS is sized so that its channel charge on XB at the end
* of reset cancels the NMOS's: the reset's half step and the first transfer then come to 1.49 steps
* at 12 pF and tt, against 1.53 with an 8u PMOS (failure note 'Lost step at 12 pF and tt')
XMS7N OUT RST XB VSS sg13_hv_nmos w=16u l=0.45u ng=4
XMS7P OUT RST_B XB VDDA sg13_hv_pmos w=32u l=0.4u ng=4

* estimated wire loads
CWXB XB VSS 30f
CWOUT OUT VSS 50f
CWC1R C1R VSS 20f
.ends int_switch
