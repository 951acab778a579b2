Power-down domains
==================

The control logic sits on a switched rail, VDDS, behind an sg13_hv PMOS
header, so that its lv cells leak nothing in power-down. What must stay alive
while the rail is down sits in the always-on power control on VDDD
(``circuits/power_control.spice``). The analog blocks and the level shifters
and the VDDD detector are on VDDA.

.. list-table::
   :header-rows: 1

   * - domain
     - supply
     - content
   * - always-on
     - VDDD
     - PD and RST_N receivers, the power-down latch, the header driver, the
       rail clamp, the power-on reset, the clock gate, the isolation enable
       and the isolation gates towards every level shifter and FOUT
   * - switched
     - VDDS, from VDDD through the header
     - the synthesised control logic
   * - analog
     - VDDA
     - every analog block, the level shifters and the VDDD detector

Sequence
--------

* PD high is synchronised by the logic and applied at the next slot 3, so the
  phases reach their safe levels without overlap. The logic then raises
  PD_ACK.
* The power-down latch (an o21ai_1 and an inv_1) is set by PD_ACK while PD is
  high, and is cleared by PD low as a level. A header driven by the
  controller itself would turn off, lose the rail and turn on again for as
  long as PD is high (design review R3).
* The latch closes the isolation first, through sleep_b into the enable
  gate, and turns the header off through an inv_1. The clamp, an sg13_hv NMOS
  that shares the header's gate, then holds VDDS at ground (see the failure
  note on the slow decay of the switched rail).
* The clock gate (an and2_1) stops CLK at the logic's input while the latch
  is set.
* PD low clears the latch. The header turns on over about 20 ns, VDDS is
  sensed high by a nand2_1, and an RC of rppd and cap_cmim (three legs of
  13 kohm and 0.5 pF) holds the logic's reset for a further 20 ns, so the
  flops leave reset on a full rail and in the safe state.
* The isolation is released only when the logic reports READY and its reset
  has ended, before the wake wait begins.

Isolation
---------

Every output of the logic passes an always-on gate before it reaches a level
shifter or FOUT. The gate's second input comes from the always-on side, so it
cuts the gate's stack while VDDS is down and a floating output draws no
current (design review R2).

.. list-table::
   :header-rows: 1

   * - signal
     - safe level
     - gate
   * - ck1, hx, cmp_clk
     - low
     - and2_1 with iso_b
   * - ck2, ck2a, int_rst, bias_pd
     - high
     - or2_1 with iso, delayed by about 5 ns
   * - FOUT
     - low
     - and2_2 with iso_b, which is also the pin's driver

Reset entry
-----------

RST_N low resets the logic asynchronously. The logic then drops ck1 and holds
ck2 low, and the isolation raises ck2, ck2a, int_rst and bias_pd. The OR gates
take their enable from iso through an RC of one 13 kohm rppd leg and 0.5 pF
of cap_cmim and a buf_1, while the AND gates take iso_b from an inverter, so
ck1 is off at the shifter outputs before ck2 turns on (design review R12).
Entry into and release from power-down are not affected, because the logic's
outputs already hold the safe levels when the isolation closes or opens.

``make rst-midramp`` runs the whole converter at 12 pF at tt with the RTL
co-simulated and pulses RST_N low for 100 ns, 95 ns into a ck1 phase of the
second ramp. The figures are taken at the shifter outputs. Overlap is the
highest level that CK1 and CK2 reach together, complement the lowest level
that CK1_B and CK2_B reach together, and gap the time from CK1 falling to CK2
rising, each at VDDA/2. The run marked before is the same testbench on commit
f2dbed9, and the slow and fast runs were made with the same command at those
corners (108, 111 and 114 CPU s at tt, slow and fast):

.. list-table::
   :header-rows: 1

   * - run
     - commit
     - overlap (V)
     - complement (V)
     - gap (ns)
   * - rst_midramp-tt-before
     - f2dbed9
     - 1.694
     - 1.587
     - -0.04
   * - rst_midramp-tt
     - 3c55f6e
     - 0.018
     - 3.242
     - 4.89
   * - rst_midramp-slow
     - 3c55f6e
     - 0.009
     - 2.945
     - 6.30
   * - rst_midramp-fast
     - 3c55f6e
     - 0.018
     - 3.576
     - 4.10

Supply order
------------

Either supply may come up first, and VDDD may be switched off while VDDA stays
up within its operating range. Without VDDD every shifter input and its
complement are at 0 V, so a shifter's latch has no pull-down on and cannot
follow the isolation (failure note 'Level shifters with VDDD absent'). The
VDDD detector (``circuits/vddd_detector.spice``) on VDDA drives HOLD high while
VDDD is absent and VDDA is within its operating range. HOLD turns on an NMOS beside one
pull-down of each shifter, which sets its latch to the safe level of the table
above with no static current, so the bias is off and the comparator cleared as
in power-down.

While VDDA ramps up from zero, HOLD stays low until VDDA can lift the
detector's node through its two diode-connected PMOS and its pull-up, while the
shifters' latches already rise with VDDA. Until the detector holds them, the
shifter outputs are undefined. CK1 and CK2 can then be high together, and the
CVC switches join VR1 to VR2, so the references carry that load during the
ramp. The whole-converter testbenches ramp VDDA and the references up, but
none of them judges the shifter outputs or the reference currents during that
ramp. The vddd_absent testbench below averages its currents over its last
microsecond.

The detector senses VDDD on the gate of an sg13_hv NMOS. Its pull-up is a
VDDD-gated PMOS below two diode-connected PMOS, so that with VDDD up it draws
only a few nA, and a keeper takes its output to the rail once the output
inverter trips. The thresholds have 0.22 to 0.28 V of hysteresis. In a deck of
the detector alone with VDDD ramped over 20 us:

.. list-table::
   :header-rows: 1

   * - corner
     - release (V)
     - hold (V)
     - current with VDDD up (nA)
   * - tt, 27 C
     - 0.72
     - 0.50
     - 5.2
   * - ss, 3.0 V, -40 C
     - 0.80
     - 0.52
     - 0.07
   * - ss, 3.0 V, 125 C
     - 0.71
     - 0.44
     - 5.2
   * - ff, 3.6 V, 125 C
     - 0.61
     - 0.38
     - 31

Release is the VDDD level at which HOLD falls as VDDD rises, and hold the
level at which it rises again as VDDD falls.

The vddd_absent testbench runs the whole converter at 24 pF with the logic as
transistors, holds VDDD, the pin drivers' supply and so CLK at 0 V, ramps
VDDA and the references, and averages each current over the last microsecond
of 4 us. The run marked before is the same testbench on commit f2dbed9. At
125 C, against the project's rows of 1 uA each:

.. list-table::
   :header-rows: 1

   * - run
     - commit
     - VDDA (uA)
     - VR1 (uA)
     - VR2 (uA)
     - VCR (uA)
     - CPU (s)
   * - vddd_absent-tt-before
     - f2dbed9
     - 283.5
     - 1488
     - 1488
     - 0.0003
     - 106
   * - vddd_absent-tt-step10n
     - 3c55f6e
     - 0.089
     - 0.040
     - 0.022
     - 0.0003
     - 114
   * - vddd_absent-slow
     - 3c55f6e
     - 0.038
     - 0.017
     - 0.008
     - 0.0003
     - 109
   * - vddd_absent-fast
     - 3c55f6e
     - 0.263
     - 0.111
     - 0.068
     - 0.0004
     - 117

In the CI run of commit 613cd8d (run sorvane) the same bench gave VDDA 0.090,
0.039 and 0.264 uA, VR1 0.040, 0.017 and 0.112 uA, VR2 0.022, 0.008 and
0.068 uA and VCR 0.0003 to 0.0004 uA at tt, slow and fast.

Sizes chosen for leakage
------------------------

At fast (ff, 1.32 V, 125 C) each always-on cell leaks in its power-down
state. The choices below are in the failure note on the leakage of the
always-on power control, with the figures of a deck of the power control
and the synthesised logic alone:

* header 1000 um at 0.6 um in four devices, 48 nA off (82 nA at 0.45 um);
* header driver inv_1, 5 nA (a buf_8 leaked 91 nA);
* FOUT and2_2, 38 nA (a buf_8 leaked 150 nA);
* power-on reset delay from rppd and cap_cmim, where two dlygate4sd3 cells
  leaked 39 nA each;
* rail clamp 1 um by 0.45 um, 0.1 nA off.

Figures
-------

The powerdown testbench runs the whole converter with the logic as
transistors, enters power-down from the running controller with CLK running,
and averages both supplies once the header is off and VDDS has settled. At
125 C, in the sign-off run of the CI run of commit 613cd8d (run sorvane),
against the specification's 1 uA:

.. list-table::
   :header-rows: 1

   * - corner
     - total (uA)
     - VDDA (uA)
     - VDDD (uA)
     - VDDS (mV)
     - entry (us)
     - time (s)
   * - tt
     - 0.209
     - 0.108
     - 0.101
     - 0.14
     - 0.34
     - 338
   * - slow
     - 0.070
     - 0.048
     - 0.022
     - 0.11
     - 0.34
     - 356
   * - fast
     - 0.783
     - 0.301
     - 0.482
     - 0.23
     - 0.34
     - 328

Entry is the time from the PD request to the header's turn-off. The time is
the wall time of each run folder with eight single-thread runs sharing eight
cores, within the 10 CPU-minute aim.

The VDDD detector and the buffer of the delayed OR enable add to these figures.
At fast, on commit 3c55f6e, the total was 0.782 uA, of which 0.301 uA on VDDA
and 0.482 uA on VDDD (run powerdown-fast, 330 CPU s).

PD in the middle of a ramp
--------------------------

``make pd-midramp`` runs the whole converter at 24 pF at tt with the logic as
transistors and the extracted CVC core (run pd_midramp-tt, 3359 CPU s). PD is
released at 300 ns, asserted again at 5.7 us, 0.83 of a cycle into the second
ramp, and released at 10.7 us. The measurement checks the level-shifter
outputs and FOUT:

.. list-table::
   :header-rows: 1

   * - check
     - figure
     - result
   * - no overlap of ck1 and ck2 at the level-shifter outputs
     - overlap 0 ns, least gap 62.4 ns
     - pass
   * - FOUT low in power-down
     - FOUT was high when PD rose. It falls as the isolation closes, crossing
       VDDD/2 2 ns before the header turns off, is 0.43 V at that instant and
       under 0.2 mV 20 ns later. From 100 ns after the header's turn-off to
       the release it stays under 0.06 uV, against a tenth of VDDD (0.12 V).
       This is the same record measured again after the check was tightened
       from VDDD/2; the run printed 0.398 V, the level at the turn-off.
     - pass
   * - the first ramp after wake a full one
     - 2.01 cycles, the same as the ramp before the assertion
     - pass

Wake from drifted nodes
-----------------------

In power-down the op-amps' outputs are off, so VC, VO, the summing nodes
(CX_SNS and XB) and C1's plates float for as long as power-down lasts. Two
runs wake the converter at 24 pF and tt after 2 us in power-down with VDDA
up, with those six nodes held at one rail through 100 ohm switches that open
20 ns before PD release (``benches/drifted_nodes.inc``, runs
converter_24p-tt-nodes-low and converter_24p-tt-nodes-high, decks of commit 5d1e7ef, circuit of commit abda619).
Both gave the figures of converter_24p itself (run converter_24p-tt-wireloads):
wake 4.990 us from PD release, N = 2 and 2 on the first two ramps against a
ratio of 1.524, and rule_error 0. The eight-cycle wake wait holds int_rst, so
the op-amps settle the nodes to VR1 well before the first ramp, and the nodes
are left untied in power-down.
