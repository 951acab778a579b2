* sorvane power control: always-on part on VDDD and the header of the switched logic rail VDDS
* the switched logic drives only gate inputs here, and every gate that it drives has a second input
* from the always-on side that cuts its stack while VDDS is down, so a floating core output draws no current
.subckt power_control VDDD VSS VDDS CLK RST_N PD
+ CORE_CLK CORE_RST_N CORE_PD PD_ACK READY
+ C_CK1 C_CK2 C_CK2A C_INT_RST C_HX C_CMP_CLK C_BIAS_PD C_FOUT
+ CK1 CK2 CK2A INT_RST HX CMP_CLK BIAS_PD FOUT

* input buffers
XBUFPD pd_a PD VDDD VSS sg13g2_buf_1
XBUFRST rst_a RST_N VDDD VSS sg13g2_buf_1

* power-down latch
* set by the acknowledgement while PD is high, cleared by PD low as a level
XLATCH sleep_b PD_ACK sleep pd_a VDDD VSS sg13g2_o21ai_1
XLATCHINV sleep sleep_b VDDD VSS sg13g2_inv_1

* header
* sleep reaches the header gate through a buffer, so the isolation below closes first
XHDRDRV hdr_g sleep VDDD VSS sg13g2_buf_8
XMHDR1 VDDS hdr_g VDDD VDDD sg13_hv_pmos w=250u l=0.45u ng=50 ; four of 250 um, 1000 um in all
XMHDR2 VDDS hdr_g VDDD VDDD sg13_hv_pmos w=250u l=0.45u ng=50
XMHDR3 VDDS hdr_g VDDD VDDD sg13_hv_pmos w=250u l=0.45u ng=50
XMHDR4 VDDS hdr_g VDDD VDDD sg13_hv_pmos w=250u l=0.45u ng=50

* power-on reset
* held from sleep until the rail has been sensed high for two delay cells
XPORSENSE por_b VDDS sleep_b VDDD VSS sg13g2_nand2_1
XPORDLY1 por_d1 por_b VDDD VSS sg13g2_dlygate4sd3_1
XPORDLY2 por_d2 por_d1 VDDD VSS sg13g2_dlygate4sd3_1
XPOR CORE_RST_N por_d2 rst_a VDDD VSS sg13g2_nor2b_1
XCLKGATE CORE_CLK CLK sleep_b VDDD VSS sg13g2_and2_2
XCOREPD CORE_PD pd_a VDDD VSS sg13g2_buf_1

* isolation enable, released once the logic reports its reset done
XISOB iso_b READY CORE_RST_N sleep_b VDDD VSS sg13g2_and3_1
XISO iso iso_b VDDD VSS sg13g2_inv_2

* isolation gates, OR where the safe level is high and AND where it is low
XISOCK1 CK1 C_CK1 iso_b VDDD VSS sg13g2_and2_1
XISOCK2 CK2 C_CK2 iso VDDD VSS sg13g2_or2_1
XISOCK2A CK2A C_CK2A iso VDDD VSS sg13g2_or2_1
XISORST INT_RST C_INT_RST iso VDDD VSS sg13g2_or2_1
XISOHX HX C_HX iso_b VDDD VSS sg13g2_and2_1
XISOCMP CMP_CLK C_CMP_CLK iso_b VDDD VSS sg13g2_and2_1
XISOBIAS BIAS_PD C_BIAS_PD iso VDDD VSS sg13g2_or2_1
XISOFOUT fout_iso C_FOUT iso_b VDDD VSS sg13g2_and2_1

* output driver, 5 pF with edges of a few ns
XFOUT FOUT fout_iso VDDD VSS sg13g2_buf_8

.ends power_control
