* integrator capacitor array, C1 = 10, C1H = 5 and C2 = 16 units of 0.25 pF
* unit 12.86 x 12.86 um, 0.250 pF at 1.5 fF/um2 plus 40 aF/um of edge
* C1 and C1H top plates on C1R, C2 top plate on the summing node XB
* array order, one letter a unit (A = C1, H = C1H, B = C2, d = dummy), point-symmetric about the centre H
* and ringed by dummies:
*   d d d d d d d d d
*   d B B B A B B B d
*   d B A A H A d B d
*   d d A H H H A d d
*   d B d A H A A B d
*   d B B B A B B B d
*   d d d d d d d d d
.subckt int_caps C1L C1R C1HL XB C2R VSS

* C1
XC1_1 C1R C1L cap_cmim w=12.86u l=12.86u
XC1_2 C1R C1L cap_cmim w=12.86u l=12.86u
XC1_3 C1R C1L cap_cmim w=12.86u l=12.86u
XC1_4 C1R C1L cap_cmim w=12.86u l=12.86u
XC1_5 C1R C1L cap_cmim w=12.86u l=12.86u
XC1_6 C1R C1L cap_cmim w=12.86u l=12.86u
XC1_7 C1R C1L cap_cmim w=12.86u l=12.86u
XC1_8 C1R C1L cap_cmim w=12.86u l=12.86u
XC1_9 C1R C1L cap_cmim w=12.86u l=12.86u
XC1_10 C1R C1L cap_cmim w=12.86u l=12.86u

* C1H, half of C1
XC1H_1 C1R C1HL cap_cmim w=12.86u l=12.86u
XC1H_2 C1R C1HL cap_cmim w=12.86u l=12.86u
XC1H_3 C1R C1HL cap_cmim w=12.86u l=12.86u
XC1H_4 C1R C1HL cap_cmim w=12.86u l=12.86u
XC1H_5 C1R C1HL cap_cmim w=12.86u l=12.86u

* C2
XC2_1 XB C2R cap_cmim w=12.86u l=12.86u
XC2_2 XB C2R cap_cmim w=12.86u l=12.86u
XC2_3 XB C2R cap_cmim w=12.86u l=12.86u
XC2_4 XB C2R cap_cmim w=12.86u l=12.86u
XC2_5 XB C2R cap_cmim w=12.86u l=12.86u
XC2_6 XB C2R cap_cmim w=12.86u l=12.86u
XC2_7 XB C2R cap_cmim w=12.86u l=12.86u
XC2_8 XB C2R cap_cmim w=12.86u l=12.86u
XC2_9 XB C2R cap_cmim w=12.86u l=12.86u
XC2_10 XB C2R cap_cmim w=12.86u l=12.86u
XC2_11 XB C2R cap_cmim w=12.86u l=12.86u
XC2_12 XB C2R cap_cmim w=12.86u l=12.86u
XC2_13 XB C2R cap_cmim w=12.86u l=12.86u
XC2_14 XB C2R cap_cmim w=12.86u l=12.86u
XC2_15 XB C2R cap_cmim w=12.86u l=12.86u
XC2_16 XB C2R cap_cmim w=12.86u l=12.86u

* inner dummies
XCD1 VSS VSS cap_cmim w=12.86u l=12.86u
XCD2 VSS VSS cap_cmim w=12.86u l=12.86u
XCD3 VSS VSS cap_cmim w=12.86u l=12.86u
XCD4 VSS VSS cap_cmim w=12.86u l=12.86u

* dummy ring
XCD5 VSS VSS cap_cmim w=12.86u l=12.86u
XCD6 VSS VSS cap_cmim w=12.86u l=12.86u
XCD7 VSS VSS cap_cmim w=12.86u l=12.86u
XCD8 VSS VSS cap_cmim w=12.86u l=12.86u
XCD9 VSS VSS cap_cmim w=12.86u l=12.86u
XCD10 VSS VSS cap_cmim w=12.86u l=12.86u
XCD11 VSS VSS cap_cmim w=12.86u l=12.86u
XCD12 VSS VSS cap_cmim w=12.86u l=12.86u
XCD13 VSS VSS cap_cmim w=12.86u l=12.86u
XCD14 VSS VSS cap_cmim w=12.86u l=12.86u
XCD15 VSS VSS cap_cmim w=12.86u l=12.86u
XCD16 VSS VSS cap_cmim w=12.86u l=12.86u
XCD17 VSS VSS cap_cmim w=12.86u l=12.86u
XCD18 VSS VSS cap_cmim w=12.86u l=12.86u
XCD19 VSS VSS cap_cmim w=12.86u l=12.86u
XCD20 VSS VSS cap_cmim w=12.86u l=12.86u
XCD21 VSS VSS cap_cmim w=12.86u l=12.86u
XCD22 VSS VSS cap_cmim w=12.86u l=12.86u
XCD23 VSS VSS cap_cmim w=12.86u l=12.86u
XCD24 VSS VSS cap_cmim w=12.86u l=12.86u
XCD25 VSS VSS cap_cmim w=12.86u l=12.86u
XCD26 VSS VSS cap_cmim w=12.86u l=12.86u
XCD27 VSS VSS cap_cmim w=12.86u l=12.86u
XCD28 VSS VSS cap_cmim w=12.86u l=12.86u
XCD29 VSS VSS cap_cmim w=12.86u l=12.86u
XCD30 VSS VSS cap_cmim w=12.86u l=12.86u
XCD31 VSS VSS cap_cmim w=12.86u l=12.86u
XCD32 VSS VSS cap_cmim w=12.86u l=12.86u

* estimated wire loads, bottom plates to substrate about 2 fF a unit
CWC1L C1L VSS 20f
CWC1HL C1HL VSS 10f
CWC2R C2R VSS 32f
CWXB XB VSS 30f
.ends int_caps
