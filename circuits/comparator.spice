* sorvane comparator
.subckt comparator VDDA VSS VDDD INP INN IB CLK CLK_B CLR CLR_B TRIP

* bias mirror
xmbias IB IB VSS VSS sg13_hv_nmos w=8u l=2u ng=2 ; gm/id 8 at l=2u, 10 uA, strong inversion for matching
xmoff IB CLR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; holds the mirror gate at vss while cleared
xmtail1 tail IB VSS VSS sg13_hv_nmos w=8u l=2u ng=2 ; four units, 40 uA tail
xmtail2 tail IB VSS VSS sg13_hv_nmos w=8u l=2u ng=2
xmtail3 tail IB VSS VSS sg13_hv_nmos w=8u l=2u ng=2
xmtail4 tail IB VSS VSS sg13_hv_nmos w=8u l=2u ng=2

* preamplifier
xminp pre_n INP tail VSS sg13_hv_nmos w=90u l=1u ng=9 ; 90 um2 for 1.04 mV pair sigma, gm/id 19 at 20 uA
xminn pre_p INN tail VSS sg13_hv_nmos w=90u l=1u ng=9
xrloadp VDDA pre_n VSS rppd w=1u l=135u b=0 ; 35 kohm, 0.7 V drop, gain 13 at tt and 10 at fast
xrloadn VDDA pre_p VSS rppd w=1u l=135u b=0

* strongarm latch
* The latch resets while CLK is low, so CLK_B is not used inside.
xmclk sa_tail CLK sa_en VSS sg13_hv_nmos w=4u l=0.45u ng=1
xmen sa_en CLR_B VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; no evaluation while cleared
xmsa1 sa_x1 pre_p sa_tail VSS sg13_hv_nmos w=16u l=0.6u ng=4 ; 3.2 mV pair sigma, 0.33 mV after the preamplifier at fast
xmsa2 sa_x2 pre_n sa_tail VSS sg13_hv_nmos w=16u l=0.6u ng=4
xmsn1 set_b rst_b sa_x1 VSS sg13_hv_nmos w=2u l=0.45u ng=1
xmsn2 rst_b set_b sa_x2 VSS sg13_hv_nmos w=2u l=0.45u ng=1
xmsp1 set_b rst_b VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1
xmsp2 rst_b set_b VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1
xmrs1 set_b CLK VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xmrs2 rst_b CLK VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xmrx1 sa_x1 CLK VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xmrx2 sa_x2 CLK VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
xmcl1 set_b CLR_B VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 ; outputs held high while cleared
xmcl2 rst_b CLR_B VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1

* output buffers
* The latch outputs see only these equal inverters. The sr latch gates load them by
* its stored state, which gave 2.6 mV of hysteresis when they were connected directly.
xmbuf1p set set_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1
xmbuf1n set set_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmbuf2p rst rst_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1
xmbuf2n rst rst_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmbuf3p s_b set VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1
xmbuf3n s_b set VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmbuf4p r_b rst VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1
xmbuf4n r_b rst VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* sr latch, cleared by clr_b
xmqp1 q s_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1
xmqp2 q q_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1
xmqn1 q s_b q_s VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmqn2 q_s q_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmbp1 q_b r_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1
xmbp2 q_b q VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1
xmbp3 q_b CLR_B VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1
xmbn1 q_b r_b qb_s1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmbn2 qb_s1 q qb_s2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmbn3 qb_s2 CLR_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* down-shift to vddd
* The first inverter runs from vddd with its gates at vdda levels, which only thick oxide
* tolerates. A high input lifts its pmos gate 1.9 to 2.3 V above the source, so it stays off.
xmdp trip_b q VDDD VDDD sg13_hv_pmos w=3u l=0.4u ng=1 ; 6 uA/um at slow with 1.08 V of drive
xmdn trip_b q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmop TRIP trip_b VDDD VDDD sg13_hv_pmos w=3u l=0.4u ng=1 ; 18 uA into the 10 fF trip load at slow
xmon TRIP trip_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* estimated wire loads
cwpre_p pre_p VSS 5f
cwpre_n pre_n VSS 5f
cwset set_b VSS 2f
cwrst rst_b VSS 2f
cwq q VSS 2f
cwq_b q_b VSS 2f
cwtrip_b trip_b VSS 2f

.ends comparator
