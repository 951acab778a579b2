* sorvane bias
.subckt bias VDDA VSS PD PD_B IBA IBB IBC

* beta multiplier, diode branch
xm3 vbp vbp VDDA VDDA sg13_hv_pmos w=7.5u l=2u ng=1 ; unit, gm/id 8.3 at l=2u, 2.5 uA
xm1c vbp vbnc na VSS sg13_hv_nmos w=3u l=1u ng=1 ; holds m1 drain at one vgs, like m2
xm1 na vbn VSS VSS sg13_hv_nmos w=1.5u l=2u ng=1 ; gm/id 7 at l=2u, 2.5 uA

* beta multiplier, degenerated branch
xr VDDA vr VSS rppd w=1u l=49u b=3 ; 51.4 kohm at tt, sets 2.5 uA with four units of m4
xm4a vbnc vbp vr vr sg13_hv_pmos w=7.5u l=2u ng=1 ; k = 4 units, well on its source so no body effect
xm4b vbnc vbp vr vr sg13_hv_pmos w=7.5u l=2u ng=1
xm4c vbnc vbp vr vr sg13_hv_pmos w=7.5u l=2u ng=1
xm4d vbnc vbp vr vr sg13_hv_pmos w=7.5u l=2u ng=1
xm2c vbnc vbnc vbn VSS sg13_hv_nmos w=3u l=1u ng=1 ; gm/id 12.5 at l=1u, stacks the nmos cascode gate
xm2 vbn vbn VSS VSS sg13_hv_nmos w=1.5u l=2u ng=1

* pmos cascode gate
xmpc vpc vpc VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 ; 0.3 to 0.6 v across the output mirror
xmncc vpc vbnc nc VSS sg13_hv_nmos w=3u l=1u ng=1
xmnc nc vbn VSS VSS sg13_hv_nmos w=1.5u l=2u ng=1 ; 2.5 uA

* output iba
xmaa oa vbp VDDA VDDA sg13_hv_pmos w=7.5u l=2u ng=1 ; four units, 10 uA
xmab oa vbp VDDA VDDA sg13_hv_pmos w=7.5u l=2u ng=1
xmac oa vbp VDDA VDDA sg13_hv_pmos w=7.5u l=2u ng=1
xmad oa vbp VDDA VDDA sg13_hv_pmos w=7.5u l=2u ng=1
xmca IBA vpc oa VDDA sg13_hv_pmos w=15u l=1u ng=2 ; gm/id 8.5 at l=1u, 10 uA

* output ibb
xmba ob vbp VDDA VDDA sg13_hv_pmos w=7.5u l=2u ng=1
xmbb ob vbp VDDA VDDA sg13_hv_pmos w=7.5u l=2u ng=1
xmbc ob vbp VDDA VDDA sg13_hv_pmos w=7.5u l=2u ng=1
xmbd ob vbp VDDA VDDA sg13_hv_pmos w=7.5u l=2u ng=1
xmcb IBB vpc ob VDDA sg13_hv_pmos w=15u l=1u ng=2

* output ibc
xmca1 oc vbp VDDA VDDA sg13_hv_pmos w=7.5u l=2u ng=1
xmcb1 oc vbp VDDA VDDA sg13_hv_pmos w=7.5u l=2u ng=1
xmcc1 oc vbp VDDA VDDA sg13_hv_pmos w=7.5u l=2u ng=1
xmcd1 oc vbp VDDA VDDA sg13_hv_pmos w=7.5u l=2u ng=1
xmcc IBC vpc oc VDDA sg13_hv_pmos w=15u l=1u ng=2

* start-up
* The pull-up gate sits on the nmos cascode node, so it is fully on from zero
* current and fades to a trickle once the core runs.
xmpus pu PD VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 ; open in power-down
xmpu1 pm vbnc pu VDDA sg13_hv_pmos w=0.3u l=10u ng=1 ; 20 um in two, about 0.2 uA at tt
xmpu2 start vbnc pm VDDA sg13_hv_pmos w=0.3u l=10u ng=1
xmdet start vbn VSS VSS sg13_hv_nmos w=1.5u l=2u ng=1 ; copy of the core current, outruns the pull-up
xms vbp start VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1 ; kick of 13 to 18 uA on vbp

* power-down
xmoffp vbp PD_B VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xmoffc vpc PD_B VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xmoffn vbn PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmoffnc vbnc PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmoffs start PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* estimated wire loads
cwvbp vbp VSS 10f
cwvpc vpc VSS 5f
cwvbn vbn VSS 3f
cwvbnc vbnc VSS 3f
cwstart start VSS 2f
.ends bias
