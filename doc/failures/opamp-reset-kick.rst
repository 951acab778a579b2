Reset kick on the second Miller plates
======================================

Case
----

Each op-amp's second Miller capacitor (8.0 pF) is joined to the compensation node
comp by a PMOS switch while RST is high. Op-amp A takes RST from ck2, and op-amp B
from int_rst, which is high in the ck1 after a trip. While the switch is open, the
plate is held only by the capacitor and the switch's drain junction, so it follows
the op-amp's output. B's output climbs by up to about 0.8 V in a ramp, and comp
rests at VDDA less one VSG, which is smallest at the fast corner. The plate can
then rise above VDDA and forward-bias the switch's drain junction to its n-well,
and the switch closes onto comp with the ramp's swing across it, about 6 pC.

Run
---

The record bench opamp_reset_kick (`make opamp-reset-kick`, configuration
`records/converter_records.toml`) is the converter with the control logic
co-simulated, run to 7.5 us at the fast corner (ff, 3.6 V, 125 C) at commit
d52d4ac. It saves both op-amps' plates and comp nodes, and measures them after
the wake wait, over the ramps and resets alone. The op-amp and the CVC switches
are taken from the extracted layout. Two sensor values were run: 21 pF, where a
ramp takes two steps and ends highest, and 24 pF, where it takes one. Each run
took about 120 CPU seconds.

Result
------

No junction is forward-biased by 0.3 V, but op-amp B's plate comes within 13 mV
of it at 21 pF. No node went below VSS, and comp stayed at least 0.37 V below
VDDA through every reset.

.. list-table::
   :header-rows: 1

   * - run
     - VO at the reset
     - B's plate
     - B's comp
     - A's plate
   * - opamp_reset_kick-fast-21p (21 pF)
     - 2.433 V
     - 3.016 to 3.887 V (0.287 V over VDDA)
     - 2.989 to 3.226 V
     - 3.067 to 3.666 V (0.066 V over VDDA)
   * - opamp_reset_kick-fast-24p (24 pF)
     - 2.186 V
     - 3.048 to 3.703 V (0.103 V over VDDA)
     - 3.040 to 3.221 V
     - 3.067 to 3.758 V (0.158 V over VDDA)

When int_rst rises, B's plate falls from 3.85 V to 3.02 V within 20 ns, comp moves
0.13 V down and 0.11 V up from its 3.12 V rest, and both are back at the rest
level within 100 ns. The margin to
0.3 V depends on how high a ramp ends, so a larger step or a higher VCR reduces it.
