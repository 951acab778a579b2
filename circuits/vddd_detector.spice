* sorvane vddd_detector
.subckt vddd_detector VDDA VSS VDDD HOLD

* sense
xmsense lost VDDD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; 37 uA at ss, -40 C and 1.08 V, 13 times the keeper

* pull-up
* Two diodes lift the source of the VDDD-gated device, so with VDDD up the stack draws 30 nA at ff
* and 125 C in place of 1 uA. With VDDD at 0 V it still lifts lost to 1.5 V at ss and -40 C.
xmup1 up1 up1 VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1
xmup2 up2 up2 up1 up1 sg13_hv_pmos w=0.3u l=10u ng=1
xmup3 lost VDDD up2 up2 sg13_hv_pmos w=0.3u l=10u ng=1

* keeper
xmkeep lost present VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1 ; 3 uA, pulls lost to the rail once the output inverter trips

* output
xmpresn present lost VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmpresp present lost VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 ; weak, so it trips below the 1.5 V that the stack reaches
xmholdn HOLD present VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmholdp HOLD present VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 ; drives the seven hold gates and their wire

* estimated wire loads
cwlost lost VSS 2f
cwpresent present VSS 2f
.ends vddd_detector
