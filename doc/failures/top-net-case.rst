Logic phases shorted to their level-shifted copies
==================================================

Failure
-------

The first whole-converter run at tt (``signoff sim`` of converter_24p) showed the
logic output ck2 and the level shifter output CK2 at the same 2.18 V, halfway
between the two supplies, and VC slewing slowly through the whole wake wait.

Cause
-----

SPICE names ignore case, so the top level's ``ck1``, ``ck2`` and ``ck2a`` (control
logic outputs on VDDD) and ``CK1``, ``CK2`` and ``CK2A`` (shifter outputs on VDDA)
were one net each, and every shifter fought the logic cell that drove it. The
capacitance-to-voltage converter testbench had the same fault on its phase nets.

Fix
---

Every logic-side phase net carries a ``d_`` prefix in circuits/sorvane.spice and
in the testbench include, so no two nets differ by case alone.
