* cvc switch network: sensor drive plate, far plates of C_R and C_F, reset switch M5 and its dummy
* gate widths from build/sizing/switch_ron.csv (python3 sizing/switches.py); n at l=0.45u, p at l=0.4u
* drawn by layout/cvc_switch.py; its wiring loads come from the extracted layout
.subckt cvc_switch VDDA VSS VR1 VR2 CX_DRV X OUT CR_FAR CF_FAR CK1 CK1_B CK2 CK2_B CK2A CK2A_B

* sensor drive plate to vr2 in ck2
* 24 pF through about 150 ohm at slow and 2.1 V, where the nmos is off and the pmos carries it
XMDRV2N CX_DRV CK2 VR2 VSS sg13_hv_nmos w=16u l=0.45u ng=4
XMDRV2P CX_DRV CK2_B VR2 VDDA sg13_hv_pmos w=64u l=0.4u ng=8

* sensor drive plate to vr1 in ck1
* 147 ohm at slow and 1.6 V, so 24 pF settles in 4 ns and the input step reaches X gently
XMDRV1N CX_DRV CK1 VR1 VSS sg13_hv_nmos w=32u l=0.45u ng=8
XMDRV1P CX_DRV CK1_B VR1 VDDA sg13_hv_pmos w=16u l=0.4u ng=4

* C_R far plate to vr1 in ck2
* 3 pF through 390 ohm at slow
XMCR1N CR_FAR CK2 VR1 VSS sg13_hv_nmos w=12u l=0.45u ng=2
XMCR1P CR_FAR CK2_B VR1 VDDA sg13_hv_pmos w=6u l=0.4u ng=2

* C_R far plate to vr2 in ck1
* 390 ohm at slow and 2.1 V, pmos alone
XMCR2N CR_FAR CK1 VR2 VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMCR2P CR_FAR CK1_B VR2 VDDA sg13_hv_pmos w=24u l=0.4u ng=4

* C_F far plate to vr1 in ck2
* 196 ohm at slow, 20 pF in 4 ns
XMCF1N CF_FAR CK2 VR1 VSS sg13_hv_nmos w=24u l=0.45u ng=4
XMCF1P CF_FAR CK2_B VR1 VDDA sg13_hv_pmos w=12u l=0.4u ng=2

* C_F far plate to the output in ck1
* inside the amplify loop, so about 100 ohm from 1.6 to 2.2 V (90 ohm at 1.6 V, 116 ohm at 2.1 V, slow)
XMCFON CF_FAR CK1 OUT VSS sg13_hv_nmos w=40u l=0.45u ng=8
XMCFOP CF_FAR CK1_B OUT VDDA sg13_hv_pmos w=80u l=0.4u ng=16

* reset switch M5 and dummy Mc5
* M5 at 1.6 V sees only nmos overdrive: 56u gives 93 ohm at slow, under the 100 ohm of the reset loop
* Mc5 is half of M5 with drain and source on X, so it takes up the half of M5's channel charge that goes to X
XM5 OUT CK2A X VSS sg13_hv_nmos w=56u l=0.45u ng=8
XMC5 X CK2A_B X VSS sg13_hv_nmos w=28u l=0.45u ng=4
.ends cvc_switch
