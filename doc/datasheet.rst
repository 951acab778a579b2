Sorvane capacitance-to-frequency converter
==========================================

Sorvane is a hard macro for tire-pressure monitor chips on IHP SG13G2. It turns a capacitive
pressure sensor of 4 to 24 pF into a pulse stream on FOUT whose half period is a whole number N of
2 MHz conversion cycles. There is no ADC in the path. A capacitance-to-voltage converter (CVC), which
stores its op-amp's offset and cancels its reset switch's charge, makes one voltage step per cycle
from the sensor's charge, a switched-capacitor integrator adds the steps from VR1 up to VCR, and a
comparator ends the ramp. The control logic then resets the integrator and toggles FOUT.

The analog core runs from VDDA on sg13_hv transistors, cap_cmim capacitors and rppd resistors. The
control logic is synthesised onto the kit's sg13g2 cells and runs from VDDD through a power switch of
its own, so that the macro draws less than a microamp in power-down.

Block diagram
-------------

::

             VR2  VR1                                  VCR
              |    |                                    |
  CX_DRV <--[CVC switches]--+         +--[comparator: preamp, StrongARM, SR latch]--+
  sensor Cx  [C_R, C_F]     |   VC    |                                              | TRIP
  CX_SNS ----[op-amp A]-----+--[integrator: C1, C1H, C2, op-amp B]                   v
                                                                            [control logic] --> FOUT
  CLK, RST_N, PD --> [power control: latch, header, POR, isolation] <--> (switched rail VDDS)
                                                                               |
      [bias: beta multiplier, start-up] <-- [level shifters, VDDD detector] <--+

Transfer function
-----------------

In ck1 the CVC output settles to

    VC = VR1 + (Cx - C_R)/C_F (VR2 - VR1)

with C_R = 3 pF and C_F = 20 pF. In ck2 the integrator moves C1's charge onto C2 (C1 = 2.5 pF,
C2 = 4 pF), so the output VO rises by (C1/C2)(VC - VR1) a cycle. The ramp ends at the first cycle
whose output exceeds VCR, which gives

    N_ratio = (VCR - VR1) C2 C_F / (C1 (Cx - C_R) (VR2 - VR1)) = 32 pF/(Cx - 3 pF)

at VR1 = 1.6 V and VR2 = VCR = 2.1 V. FOUT toggles once a ramp, so its frequency is
F = 1 MHz/N. The converter's count is the design rule's integer ceil(N_ratio - 0.5): 32 at 4 pF, 4 at
12 pF and 2 at 24 pF (F = 31.3, 250 and 500 kHz). The capacitors of each array are units of one
cap_cmim, so the ratio holds over process and only the unit's match and the errors below move N.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - function
   * - VDDA
     - supply
     - 3.3 V
     - analog supply
   * - VDDD
     - supply
     - 1.2 V
     - logic supply, always on
   * - VSS
     - supply
     -
     - ground of both domains
   * - VR1, VR2
     - input
     - VDDA
     - CVC references, 1.6 and 2.1 V, driven through 50 ohm in the testbenches
   * - VCR
     - input
     - VDDA
     - comparator threshold, 2.1 V, driven through 50 ohm in the testbenches
   * - CX_DRV
     - output
     - VDDA
     - drive plate of the sensor, switched between VR1 and VR2
   * - CX_SNS
     - input
     - VDDA
     - sense plate of the sensor, op-amp A's summing node (5 pF of parasitic allowed)
   * - CLK
     - input
     - VDDD
     - 16 MHz clock, eight slots a conversion cycle
   * - RST_N
     - input
     - VDDD
     - asynchronous reset, active low
   * - PD
     - input
     - VDDD
     - power-down request, active high
   * - FOUT
     - output
     - VDDD
     - pulse output, driven by a kit and2_2 on VDDD, low in power-down and reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typ
     - max
   * - VDDA (V)
     - 3.0
     - 3.3
     - 3.6
   * - VDDD (V)
     - 1.08
     - 1.2
     - 1.32
   * - temperature (C)
     - -40
     - 27
     - 125
   * - sensor capacitance Cx (pF)
     - 4
     -
     - 24
   * - CLK (MHz)
     -
     - 16
     -

Either supply may come up first, and VDDD may be switched off while VDDA stays up. With VDDA within
its operating range and VDDD absent, a detector on VDDA holds every level shifter in its safe state,
and the analog core draws less than a microamp from VDDA and from each reference. While VDDA ramps up
from zero the references carry a load, as Supply order under Power-down, wake and reset describes.

Electrical characteristics
--------------------------

The corners are tt (typical MOS and passives, 3.3 V, 27 C, VDDD 1.2 V), slow (ss, 3.0 V, -40 C,
1.08 V, high capacitor and resistor corners) and fast (ff, 3.6 V, 125 C, 1.32 V, low capacitor and
resistor corners). The supply current is taken at 3.3 V, 27 C and 1.2 V with the process of the
corner, and the power-down and VDDD-absent currents at 125 C. Every figure comes from the sign-off
runs named below the table. Source says what was simulated. "Extracted core" means that the op-amps,
CVC switches and C_R/C_F array are simulated from their extracted layout and every other block from
its schematic with estimated wire loads.

.. include:: characteristics.rst

The op-amp rows (opamp_gain, opamp_ugbw and opamp_pm) and the stability row are taken with an ideal
10 uA bias current into each op-amp. In the macro the bias block supplies this current, which
follows its rppd resistor over the corners and is lowest at slow, so these rows do not show how the
op-amps' figures in the macro move from corner to corner.

The step counts on transistors at 4 pF lie outside the sign-off run and are given in Low end below.

Transfer curve
--------------

The curve below is the real-number model's output frequency from 4 to 24 pF at each corner
(``make sweep``), against the capacitor ratio. The model takes its parameters from block
simulations at the corner, and its integrator step agrees with the transistors' within the
model_step rows above.

.. image:: transfer_curve.png

``make sweep`` on commit 613cd8d drew it (table in the note on the model, section Sweep).

Low end
-------

Op-amp B's offset and C1's switch charge enter every integrator step, so they act as a fixed error
in Cx. It weighs most at 4 pF, where a step is only about 16 mV. The table gives each part, referred
to Cx, from the model's block runs at each corner. A positive figure means that the converter reads
high, which makes N smaller.

Bench model of the CI run of commit 613cd8d (run sorvane, ``bash .ci/run`` on a fresh clone),
block runs from the schematic and the extracted core:

.. list-table::
   :header-rows: 1

   * - error referred to Cx (fF)
     - tt
     - slow
     - fast
   * - op-amp B's offset
     - +1.6
     - +0.9
     - +1.5
   * - C1's switch charge
     - +87.7
     - +36.7
     - +117.9
   * - gain error, at 4 pF
     - +3.7
     - +0.6
     - +3.8
   * - integrator, per step in all
     - +93.0
     - +38.1
     - +123.2
   * - comparator offset, at 4 pF
     - +0.1
     - -0.1
     - -0.2
   * - CVC offset
     - -12.3
     - -43.9
     - +19.4

C1's switch charge is most of the error. At tt the integrator's part is about a tenth of the 4 pF
sensor's 1 pF above C_R, so the count at 4 pF lies below the rule. At slow the CVC's offset
outweighs it in the model's block runs. The comparator's part is below 1 fF at every corner.
The model's sweep (``make sweep``) leaves the rule at 4, 5 and 6 pF at tt, at 4 and 8 pF at slow and
at 4, 5, 6 and 9 pF at fast, by one or two steps (note on the model, section Sweep).

The whole converter at 4 pF on transistors (bench converter_4p, outside the sign-off run; runs
converter_4p-tt, -slow and -fast of commit 613cd8d) counts 30 at tt, 48 at slow and 20 at fast,
against the rule's 32, 50 and 22: 6.3%, 4.4% and 10.0% below the capacitor ratio, so that F at
4 pF reads 6.8%, 4.6% and 11.1% high. These counts hold to about two, since a looser time-step
control in the simulation moved them by up to two (note on the model).

Op-amp
------

Op-amps A and B are the same NMOS-input two-stage Miller amplifier with an rppd nulling resistor. A
second Miller capacitor is switched in while the integrator is reset. The plot shows the open-loop
gain and phase at each corner with the CVC load at 24 pF, from the extracted layout. The testbench
feeds the op-amp an ideal 10 uA bias current. The macro's own bias current follows the bias block's
rppd resistor over the corners and is lowest at slow, so the spread of the curves over the corners
is not the spread in the macro.

.. image:: opamp_bode.png

Bench opamp_ac of the CI run of commit 613cd8d (run sorvane), drawn by ``doc/plots/bode.py``.

Power-down, wake and reset
--------------------------

.. image:: sequence.png

The upper plot is the wake at 24 pF and tt from bench converter_24p, with the RTL co-simulated; the
lower one is the power-down entry at tt and 125 C from bench powerdown, with the logic as
transistors. Both are runs of the CI run of commit 613cd8d (run sorvane), drawn by
``doc/plots/sequence.py``. After PD falls the logic holds int_rst for the wake wait, the first ramp
of two steps follows and FOUT toggles at its trip. On entry the rail VDDS falls once the logic has
acknowledged PD at slot 3, and the supply current falls to the power-down figure of the table.

Power-down. PD is synchronised by the logic and applied at the next slot 3 of a cycle, where ck1 and
ck2 are both low. The logic puts every phase in its safe state, stops the bias and raises its
acknowledgement. An always-on latch on VDDD then closes the isolation gates towards the level
shifters and FOUT, turns off the sg13_hv header of the switched logic rail and stops CLK at the
logic's input. FOUT is low in power-down.

Wake. PD low clears the latch. The header turns on over about 20 ns and a power-on reset holds the
logic for a further 20 ns, so the logic leaves reset in the safe state. The isolation then opens and
the logic starts the bias and holds the integrator in reset for 8 cycles while the bias and op-amps
settle. The first ramp starts after this wait, and a comparator decision made during it never
toggles FOUT. The wake row is the time from PD low to the first trip at 24 pF.

Reset. RST_N low resets the logic asynchronously and puts it in the same safe state. The isolation
turns ck1 off at the shifter outputs before ck2 turns on, so the two phases never overlap. After
RST_N rises the logic synchronises the release over two CLK edges and wakes as from power-down.

Supply order. A chip that powers up with PD high enters power-down through the logic once its clock
runs. With VDDD absent and VDDA within its operating range, the VDDD detector holds every level
shifter in the safe state. While VDDA ramps up from zero, the level-shifter outputs are undefined
until the detector can hold them. CK1 and CK2 can then be high together and join VR1 to VR2 through
the CVC switches, so the references see that load during the ramp.

Layout
------

The op-amp, the CVC switches and the C_R/C_F array are drawn (note 'Layout of the CVC core'). The
array holds 3 units of C_R and 20 of C_F in a common-centroid 7 x 7 map with dummies. The three cells
pass DRC and LVS in the sign-off run of the drawn core (run cvc_core of the CI run of commit
613cd8d).

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
   * - opamp
     - 223.1 x 167.6
   * - cvc_switch
     - 80.6 x 49.2
   * - cvc_caps
     - 223.0 x 207.0

.. image:: layout_cvc_caps.png

.. image:: layout_opamp.png

Limitations
-----------

The CVC noise is an estimate from ``.noise``, because ngspice has no periodic noise analysis. It
stands at 4.5 to 6.5 fF rms against a stretch aim of 2 fF (failure note 'CVC noise over its stretch
row'). The bias, integrator, comparator, level shifters and power control are not drawn, and are
simulated from their schematics with estimated wire loads.
