* sorvane level_shifter
.subckt level_shifter VDDA VSS VDDD IN OUT OUT_B HOLD_LOW HOLD_HIGH

* input complement on vddd
xinvn in_b IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; drives one pull-down gate, about 10 fF
xinvp in_b IN VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1

* cross-coupled core
xpulln level_b IN VSS VSS sg13_hv_nmos w=7.6u l=0.45u ng=2 ; 4x the n/p ratio of the kit level-up cell, 5.5x the pmos current at slow
xpullp level in_b VSS VSS sg13_hv_nmos w=7.6u l=0.45u ng=2
xloadn level_b level VDDA VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1 ; as in the kit level-up cell
xloadp level level_b VDDA VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1

* hold while vddd is absent
* With VDDD at 0 V both pull-downs are off and the latch keeps any state, so these set it from the
* VDDA side. HOLD_LOW holds OUT low and HOLD_HIGH holds it high. The unused one is tied to VSS.
xholdl level HOLD_LOW VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; full VDDA drive, seven times the load pmos
xholdh level_b HOLD_HIGH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* out from level_b
* The first inverter of each chain trips low, so it answers late to the fast
* falling node and early to the slow rising one, which lines OUT up with OUT_B.
xa1n a1 level_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xa1p a1 level_b VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 ; trips near 1.0 v
xa2n a2 a1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; fan-out 4 into the driver
xa2p a2 a1 VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u ng=1
xa3n OUT a2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 ; 1 ns edges into 0.5 pF at slow
xa3p OUT a2 VDDA VDDA sg13_hv_pmos w=10u l=0.4u ng=2

* out_b from level
xb1n b1 level VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xb1p b1 level VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1
xb2n b2 b1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xb2p b2 b1 VDDA VDDA sg13_hv_pmos w=2.5u l=0.4u ng=1
xb3n OUT_B b2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
xb3p OUT_B b2 VDDA VDDA sg13_hv_pmos w=10u l=0.4u ng=2

* estimated wire loads
cwlevel level VSS 2f
cwlevelb level_b VSS 2f
cwa2 a2 VSS 3f
cwb2 b2 VSS 3f
.ends level_shifter
