* cvc capacitor array, C_R = 3 and C_F = 20 units of 1 pF, top plates on the summing node X
* unit 25.77 x 25.77 um, 1.000 pF at 1.5 fF/um2 plus 40 aF/um of edge
* array order, one letter a unit (R = C_R, F = C_F, d = dummy), dummies ring the core:
*   d d d d d d d
*   d F F F F F d
*   d F R F d F d
*   d F F R F F d
*   d F d F R F d
*   d F F F F F d
*   d d d d d d d
* C_R and the two inner dummies share the centre, so C_F's centroid lands there as well
* drawn by layout/cvc_caps.py; its wiring loads come from the extracted layout
.subckt cvc_caps X CR_FAR CF_FAR VSS

* C_R, diagonal through the centre
XCR1 X CR_FAR cap_cmim w=25.77u l=25.77u
XCR2 X CR_FAR cap_cmim w=25.77u l=25.77u
XCR3 X CR_FAR cap_cmim w=25.77u l=25.77u

* C_F
XCF1 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF2 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF3 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF4 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF5 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF6 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF7 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF8 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF9 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF10 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF11 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF12 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF13 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF14 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF15 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF16 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF17 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF18 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF19 X CF_FAR cap_cmim w=25.77u l=25.77u
XCF20 X CF_FAR cap_cmim w=25.77u l=25.77u

* inner dummies
XCD1 VSS VSS cap_cmim w=25.77u l=25.77u
XCD2 VSS VSS cap_cmim w=25.77u l=25.77u

* dummy ring
XCD3 VSS VSS cap_cmim w=25.77u l=25.77u
XCD4 VSS VSS cap_cmim w=25.77u l=25.77u
XCD5 VSS VSS cap_cmim w=25.77u l=25.77u
XCD6 VSS VSS cap_cmim w=25.77u l=25.77u
XCD7 VSS VSS cap_cmim w=25.77u l=25.77u
XCD8 VSS VSS cap_cmim w=25.77u l=25.77u
XCD9 VSS VSS cap_cmim w=25.77u l=25.77u
XCD10 VSS VSS cap_cmim w=25.77u l=25.77u
XCD11 VSS VSS cap_cmim w=25.77u l=25.77u
XCD12 VSS VSS cap_cmim w=25.77u l=25.77u
XCD13 VSS VSS cap_cmim w=25.77u l=25.77u
XCD14 VSS VSS cap_cmim w=25.77u l=25.77u
XCD15 VSS VSS cap_cmim w=25.77u l=25.77u
XCD16 VSS VSS cap_cmim w=25.77u l=25.77u
XCD17 VSS VSS cap_cmim w=25.77u l=25.77u
XCD18 VSS VSS cap_cmim w=25.77u l=25.77u
XCD19 VSS VSS cap_cmim w=25.77u l=25.77u
XCD20 VSS VSS cap_cmim w=25.77u l=25.77u
XCD21 VSS VSS cap_cmim w=25.77u l=25.77u
XCD22 VSS VSS cap_cmim w=25.77u l=25.77u
XCD23 VSS VSS cap_cmim w=25.77u l=25.77u
XCD24 VSS VSS cap_cmim w=25.77u l=25.77u
XCD25 VSS VSS cap_cmim w=25.77u l=25.77u
XCD26 VSS VSS cap_cmim w=25.77u l=25.77u
.ends cvc_caps
