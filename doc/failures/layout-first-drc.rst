First DRC findings on the drawn core
====================================

Failure
-------

The kit's KLayout deck (run_drc.py with --no_density, one thread) found three
kinds of error in the first GDS of the core: NW.e1 on the well ring of
cvc_switch, V3.b1 and V4.b1 under the C_R/C_F array, and M1.d with V1.c1 at the
gates of the one-finger switches of the op-amp.

Cause
-----

Inside ThickGateOx the NWell must enclose an n-well tie by 0.62 um, not the
0.6 um that was drawn. Via arrays of more than three rows and three columns
need 0.29 um between cuts in one direction, not 0.22 um. A one-finger gate has
a single contact, and its Metal1 bar of 0.26 by 0.26 um is under the minimum
Metal1 area and leaves no end cover for the via above it.

Fix
---

The NWell is drawn 0.8 um round the well ring. Via arrays over three by three
take 0.29 um between columns. A gate bar with one contact is lengthened to
0.6 um. The deck then found no error in any of the three cells.
