Layout of the CVC core
======================

The op-amp, the CVC switches and the C_R/C_F array are drawn as three cells, one
script each under ``layout/``. The scripts place the kit's SG13_dev PCells
(nmosHV, pmosHV, rppd, cmim, ptap1, ntap1), which KLayout generates one at a
time into ``build/gds/pcells/``, and gdstk assembles them and draws the wiring
as plain rectangles and via arrays. ``make layout`` writes
``build/gds/opamp.gds``, ``build/gds/cvc_switch.gds`` and
``build/gds/cvc_caps.gds``. The schematics in ``circuits/`` stay the source of
the devices and sizes; the layout splits devices into parallel parts but
changes no size.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um2)
     - wiring (fF)
     - content
   * - opamp
     - 223.1 x 167.6
     - 37388
     - 1707
     - nine transistor rows, nulling resistor, Cc and the second Miller capacitor
   * - cvc_switch
     - 80.6 x 49.2
     - 3967
     - 297
     - an nmos row and a pmos row, the transmission gates aligned in columns
   * - cvc_caps
     - 223.0 x 207.0
     - 46148
     - 1038
     - 7 x 7 units of 25.77 um on a 30 um pitch

Wiring is the total of Magic's capacitances in the extracted netlist, from the
sign-off run of ``signoff/cvc_core.toml`` (folder ``build/signoff/cvc_core``).

Floorplan and wiring
--------------------

Transistors sit in rows. Every device has its gate strapped by a poly bar
below the channel and its sources and drains collected by Metal2 straps over
the active area. From each strap a Metal3 riser runs straight down (source and
gate) or up (drain) to a Metal4 track of its net in the channel next to the
row, and every track runs left to a Metal3 trunk of its net. A channel holds
the drain tracks of the row below and the source and gate tracks of the row
above in separate halves, so risers never cross. Ports are labelled on the
trunks in Metal3, and X of the array on TopMetal1.

In the op-amp the nmos rows hold, from the bottom, the sink (two rows of two
parts), the tail with the bias diode and the power-down pull-down, and the
input pair (two rows). The pmos rows above hold the mirror load with the
power-down and reset switches, then the output stage in two rows of five
parts. The nulling resistor stands beside the pair rows, and the two Miller
capacitors sit to the right with their bottom plates joined on Metal5 (OUT).
Their top plates come down through TopVia1 onto Metal5 islands beside them.

Matching
--------

Each half of the input pair is drawn as four parts of seven fingers (70/2 um),
each half of the mirror load as four parts of eight fingers (80/0.6 um). The
rows run dummy, A, B, B, A, dummy and then dummy, B, A, A, B, dummy, so both
halves share one centroid in both directions. The dummies (20 um, two fingers)
have gate, source and drain on their rail, and LVS drops them. The sink, tail
and bias diode all use 4 um fingers at l = 2 um.

The C_R and C_F units follow the map in ``circuits/cvc_caps.spice``, which
the script reads, inside the ring of dummies. Top plates (X) are joined by
TopMetal1 bridges along the rows and down the first and last columns of the
core. The far plates drop through Via4 onto Metal4 tracks under each row, one
for C_R, C_F and the dummies each, and the tracks meet Metal3 trunks on the
left. A dummy's top plate is tied to its own bottom plate through TopVia1 on a
widened Metal5 edge. Magic finds about 2.7 fF from X to each unit's far plate
beyond the kit's model, for C_R and C_F alike, so the ratio is kept and the
slope moves by about -0.3%.

Ties and guard rings
--------------------

The nmos rows of each cell are inside a ring of ptap1 with a substrate strip in
every channel, and the pmos rows inside a ring of ntap1 with a well strip in
every channel, in an NWell 0.8 um beyond the ring. ThickGateOx covers both
rings. The rings meet the VSS and VDDA trunks through via stacks on their left
sides.

Checks
------

``signoff run signoff/cvc_core.toml`` runs the kit's DRC deck and Magic's
extraction with netgen on the three cells, and the rows of the drawn core on
the extracted netlists at tt, slow and fast. Its planted fault
(``tests/faults/cr_in_cf_layout.patch``) wires the centre C_R unit into C_F,
and LVS refuses it (two C_R units against three). The run of 2026-12-24
(run cvc_core) gave SIGNOFF PASS with zero DRC errors, an LVS match on all
three cells, the planted fault caught, and the rows below, in 315 CPU seconds
(114 seconds on four cores).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
   * - opamp_gain
     - at least 69 dB
     - 85.6
     - 85.2
     - 84.4
   * - opamp_ugbw
     - at least 17 MHz
     - 31.9
     - 38.4
     - 25.9
   * - opamp_pm
     - at least 55 deg
     - 68.3
     - 70.3
     - 62.4
   * - cvc_slope
     - -2 to 2 %
     - -0.28
     - -0.45
     - -0.19

The cvc_slope deck of this configuration (``benches/cvc_core_slope.sp``) holds
only the drawn cells. It drives the switches from bench sources at VDDA level
with 2 ns edges through 100 ohm, 2 ns behind the logic-level ck1 that the
measurement samples, feeds each op-amp 10 uA, and loads the output with C1 and
C1H behind kit switches as the integrator does.

Own rule script
---------------

``layout/rules.py`` (``make layout-rules``) measures two of the kit's rules on
each GDS with klayout.db. For LU.b it finds the farthest point of any N+
active area outside NWell from a P+ tie outside NWell. The kit's deck only asks
that each N+ area touch the 20 um zone round a tie, so an area that runs on
beyond it passes there but fails here. For the wide-line rules it reports the
least space beside a line wider than 0.3 um on Metal1 or 0.39 um on Metal2 to
Metal5 over a parallel run above 1 um, beside one wider than 10 um over a run
above 10 um, and beside a TopMetal2 line wider than 5 um over a run above
50 um. It exits non-zero on a violation and on a file it cannot read.

.. list-table::
   :header-rows: 1

   * - cell
     - LU.b farthest (limit 20 um)
     - least space beside a wide line
   * - opamp
     - 10.51 um
     - Metal2 0.27, Metal3 0.28, Metal4 0.60, Metal5 0.80 um
   * - cvc_switch
     - 4.55 um
     - Metal2 0.27, Metal3 0.60, Metal4 0.60 um
   * - cvc_caps
     - no N+ active
     - Metal5 1.03 um beside the 10 um plates

No Metal1 line wider than 0.3 um lies within 0.88 um of another over a run
above 1 um, and there is no TopMetal2 in the core.

The whole converter on the extracted core
-----------------------------------------

``signoff/sorvane.toml`` gives the three cells their layouts, so every row
that uses them simulates the extracted core. Magic writes each finger as a
device of its own (420 in the op-amp), which made the stability bench take
273 CPU seconds at tt against 6.5 on the schematic. ``make extracted`` runs
``signoff extract`` and ``layout/merge.py``, which merges the parallel fingers
into one device each with the summed junction areas and perimeters on each
net, and keeps every capacitance. The configuration simulates these merged
netlists. At tt they agree with Magic's own:

.. list-table::
   :header-rows: 1

   * - figure at tt
     - merged
     - Magic's netlist
     - schematic
   * - opamp_ac ugbw (MHz)
     - 31.57
     - 31.92
     - 29.73
   * - stability pm (deg)
     - 79.2
     - 79.4
     - 78.2
   * - cvc_slope (%)
     - -0.276
     - -0.278
     - +0.061
   * - cvc_offset, two samples (mV)
     - -0.775, -0.761
     - -0.818, -0.785
     - 0.388, 0.396
   * - CPU seconds of cvc_slope
     - 77
     - 427
     - 54

Merged runs: opamp_ac-tt-extracted, stability-tt-extracted,
cvc_slope-tt-extracted and cvc_offset-tt-extracted. Magic's netlist:
sorvane_opamp_ac-tt-extracted, sorvane_stability-tt-extracted,
sorvane_cvc_slope-tt-extracted and sorvane_cvc_offset-tt-extracted. Schematic:
opamp_ac-tt-t70, stability-tt-t70 and cvc_slope-tt-t70, with the estimated
wiring loads that the schematics carried until the layout existed, and
cvc_offset-tt-schematic, without them. Every corner of the whole-converter
rows ran on the extracted core in the sign-off run (run sorvane).

Pictures
--------

``klayout -zz -r doc/plots/layout_png.py`` writes the views below from the
built GDS.

.. image:: layout_opamp.png
.. image:: layout_cvc_switch.png
.. image:: layout_cvc_caps.png
