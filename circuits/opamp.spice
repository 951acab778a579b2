* two-stage miller op-amp, nmos input, second miller capacitor switched in while RST is high
* sizes from build/sizing/gmid_{tt,slow,fast}.csv (python3 sizing/opamp.py), with the tail and the pair a sixth larger
* so that the unity-gain frequency keeps 20 MHz with the slow process at 125 C
* drawn by layout/opamp.py; its wiring loads come from the extracted layout
.subckt opamp VDDA VSS INP INN OUT IB RST RST_B PD PD_B

* bias mirror, 4 um fingers throughout so the ratios hold
xmbias IB IB VSS VSS sg13_hv_nmos w=8u l=2u ng=2 ; gm/id 8 at l=2u, takes the 10 uA bias
xmtail tail IB VSS VSS sg13_hv_nmos w=56u l=2u ng=14 ; 7 units, 70 uA tail, 21 MHz at ss and 125 C
xmsink OUT IB VSS VSS sg13_hv_nmos w=368u l=2u ng=92 ; 46 units, 460 uA second stage

* input pair
xminp stage1 INP tail VSS sg13_hv_nmos w=280u l=2u ng=28 ; gm/id 17 at 35 uA, 560 um2 for 0.42 mV pair vt sigma
xminn mirror INN tail VSS sg13_hv_nmos w=280u l=2u ng=28

* mirror load
xmdiode mirror mirror VDDA VDDA sg13_hv_pmos w=320u l=0.6u ng=32 ; gm/id 19, l=0.6u to keep the length mismatch down
xmload stage1 mirror VDDA VDDA sg13_hv_pmos w=320u l=0.6u ng=32

* second stage
xmout OUT stage1 VDDA VDDA sg13_hv_pmos w=1700u l=0.4u ng=170 ; gm/id 13.5 at fast, so gm2 stays over 6 mS

* miller compensation
xrz stage1 comp VSS rppd w=1u l=5u b=0 ; 1.34 kohm, lhp zero at 1.6 times the unity-gain frequency
xcc comp OUT cap_cmim w=46u l=46u ; 3.2 pF for 26 MHz
xcc2 reset_plate OUT cap_cmim w=73u l=73u ; 8.0 pF, 2.5 cc

* second miller capacitor, in while RST is high
* op-amp A takes RST from ck2, and op-amp B from int_rst, which is high in the ck1 after a trip (slots 0 to 2)
* the plate floats between resets and follows OUT, so the switch closes with OUT's swing since the last reset
* across it (failure note 'Reset kick on the second Miller plates')
* the pmos conducts alone because comp rests at vdda less one vsg
xmcc2 reset_plate RST_B comp VDDA sg13_hv_pmos w=20u l=0.4u ng=2 ; 320 ohm at tt, 420 ohm at slow
xmcc2dummy comp RST comp VDDA sg13_hv_pmos w=10u l=0.4u ng=1 ; half size, takes up the switch's charge on comp

* power-down
xmpdbias IB PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmpdmirror mirror PD_B VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xmpdstage1 stage1 PD_B VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
.ends opamp
