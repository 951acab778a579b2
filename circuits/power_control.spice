* sorvane power control: always-on part on VDDD and the header of the switched logic rail VDDS
* every gate that a switched output drives has a second input from the always-on side that cuts its
* stack while VDDS is down, so a floating core output draws no current
.subckt power_control VDDD VSS VDDS CLK RST_N PD
+ CORE_CLK CORE_RST_N CORE_PD PD_ACK READY
+ C_CK1 C_CK2 C_CK2A C_INT_RST C_HX C_CMP_CLK C_BIAS_PD C_FOUT
+ CK1 CK2 CK2A INT_RST HX CMP_CLK BIAS_PD FOUT

* input receivers
* estimated routing from the macro pins to their receivers, until the layout's extraction replaces it
* (failure note 'Time-step stops at the logic's inputs at slow')
CWCLK CLK VSS 50f
CWRST RST_N VSS 50f
CWPD PD VSS 50f
XBUFPD CORE_PD PD VDDD VSS sg13g2_buf_1 ; smallest buffer: drives the latch and the logic's PD input, and leaks least
XINVRST rst_b RST_N VDDD VSS sg13g2_inv_1 ; smallest inverter, one gate input

* power-down latch
* set by the acknowledgement while PD is high, cleared by PD low as a level
XLATCH sleep_b PD_ACK sleep CORE_PD VDDD VSS sg13g2_o21ai_1 ; smallest cells: static latch on a few gate inputs
XLATCHINV sleep sleep_b VDDD VSS sg13g2_inv_1

* header
* an inv_1 turns the header on over about 20 ns, which limits the rush into VDDS; the isolation
* below closes from sleep_b directly and is in place long before the header turns off
XHDRDRV hdr_g sleep_b VDDD VSS sg13g2_inv_1 ; 5 nA at ff and 125 C, where a buf_8 leaks 91 nA
XMHDR1 VDDS hdr_g VDDD VDDD sg13_hv_pmos w=250u l=0.6u ng=50 ; 1000 um in four, 48 nA off at ff and 125 C
XMHDR2 VDDS hdr_g VDDD VDDD sg13_hv_pmos w=250u l=0.6u ng=50 ; l=0.45u would leak 82 nA
XMHDR3 VDDS hdr_g VDDD VDDD sg13_hv_pmos w=250u l=0.6u ng=50
XMHDR4 VDDS hdr_g VDDD VDDD sg13_hv_pmos w=250u l=0.6u ng=50

* rail clamp
* the clamp holds VDDS at ground while the header is off; left floating, the rail fell by only 40 mV/us
* at ss and 125 C, and the header's leakage grew with it (failure note 'Slow decay of the switched rail')
XMCLAMP VDDS hdr_g VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; 5 uA at 50 mV and ss, 0.1 nA off at ff and 125 C

* power-on reset
* VDDS is sensed high, then an RC of the kit's rppd and cap_cmim holds the reset while the rail
* finishes its ramp; lv delay cells would leak 39 nA each in power-down
XPORSENSE por_b VDDS sleep_b VDDD VSS sg13g2_nand2_1 ; a nand2_1 charges the 0.5 pF only through the resistor
XRPOR por_b por_d VSS rppd w=1u l=51u b=2 ; three legs of 13 kohm
XCPOR por_d VSS cap_cmim w=18u l=18u ; 0.5 pF, 20 ns with the resistor
XPOR CORE_RST_N por_d rst_b VDDD VSS sg13g2_nor2_1 ; drives the two flops of the logic's reset synchronizer

* clock gate
XCLKGATE CORE_CLK CLK sleep_b VDDD VSS sg13g2_and2_1 ; drives the clock pins of the logic's 18 flops and one inverter, unbuffered

* isolation enable, released once the logic reports its reset done
XISO iso READY CORE_RST_N sleep_b VDDD VSS sg13g2_nand3_1 ; smallest cells, the nand3 drives the inverter and the delay RC
XISOB iso_b iso VDDD VSS sg13g2_inv_1

* late enable of the or isolation
* At reset entry the logic drops ck1 and ck2 together, so the OR gates must raise ck2 only after the AND
* gates have cut ck1. An RC of rppd and cap_cmim delays their enable by about 5 ns, which covers the
* skew of the shifters at every corner. lv delay cells would leak in power-down.
XRISO iso iso_rc VSS rppd w=1u l=51u b=0 ; one leg of 13 kohm
XCISO iso_rc VSS cap_cmim w=18u l=18u ; 0.5 pF, 6.5 ns with the resistor
XISOLATE iso_late iso_rc VDDD VSS sg13g2_buf_1 ; smallest buffer, drives four isolation gates

* isolation gates, OR where the safe level is high and AND where it is low; the smallest cells, as each
* drives one level-shifter input
XISOCK1 CK1 C_CK1 iso_b VDDD VSS sg13g2_and2_1
XISOCK2 CK2 C_CK2 iso_late VDDD VSS sg13g2_or2_1
XISOCK2A CK2A C_CK2A iso_late VDDD VSS sg13g2_or2_1
XISORST INT_RST C_INT_RST iso_late VDDD VSS sg13g2_or2_1
XISOHX HX C_HX iso_b VDDD VSS sg13g2_and2_1
XISOCMP CMP_CLK C_CMP_CLK iso_b VDDD VSS sg13g2_and2_1
XISOBIAS BIAS_PD C_BIAS_PD iso_late VDDD VSS sg13g2_or2_1

* FOUT isolation and pad driver in one cell
XISOFOUT FOUT C_FOUT iso_b VDDD VSS sg13g2_and2_2 ; drives the pin, 38 nA where a buf_8 leaks 150 nA

.ends power_control
