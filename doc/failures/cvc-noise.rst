CVC noise over its stretch row
==============================

Case
----

The cvc_noise bench estimates the CVC's noise referred to Cx at 24 pF. It
integrates ngspice's .noise at VC in ck1 from 100 kHz to 1 GHz, refers it to Cx
through C_F/(VR2 - VR1), and adds the kT/C that the reset leaves on the summing
node X (52 pF) at the end of ck2. With the extracted op-amp it gives 5.27, 4.47
and 6.46 fF rms at tt, slow and fast, against at most 2 fF in the stretch row of
the specification. At tt the ck1 part is 5.19 fF (129.7 uV at VC) and the ck2
part 0.93 fF.

Noise sources
-------------

With a summary point in the .noise line, ngspice lists the noise sources inside
every device. The per-device totals of the kit's PSP and rppd models do not add
up to the output noise, but the named sources inside the devices do, to 129.7 uV.
Grouped at tt with the extracted op-amp:

.. list-table::
   :header-rows: 1

   * - source
     - rms at VC (uV)
     - share of the power
   * - op-amp A, PMOS mirror load (320/0.6 um)
     - 80.2
     - 38.2%
   * - op-amp A, NMOS input pair (280/2 um)
     - 73.8
     - 32.4%
   * - op-amp A, output PMOS
     - 37.7
     - 8.5%
   * - op-amp A, rppd nulling resistor
     - 37.2
     - 8.2%
   * - CVC switches
     - 25.7
     - 3.9%
   * - bias block, through IBA
     - 22.9
     - 3.1%
   * - op-amp A, output current sink
     - 22.0
     - 2.9%
   * - integrator switches
     - 12.8
     - 1.0%
   * - the rest (A's tail and bias diode, the 50 ohm reference resistors, op-amp B, the level shifters)
     - 17.6
     - 1.8%

The density at VC is 25 to 28 nV/√Hz from 100 kHz to 5 MHz and falls to half near
20 MHz. 62% of the power lies below 30 MHz and 19% above 100 MHz.

Cause
-----

In ck1 op-amp A works at the feedback factor β = C_F/(C_F + Cx + C_R + Cpar) =
20/52 = 0.385, and its Miller capacitor is Cc = 3.17 pF alone, because the second
Miller capacitor floats while ck2 is low. The first stage's input noise density
is 8kTγ(1 + gm3/gm1)/gm1. The loop passes it to VC as 1/β² up to the loop's
crossover β·gm1/(2π·Cc), so the integral over that pole is 2γ(1 + gm3/gm1)
kT/(β·Cc), in which gm1 cancels. At 27 C, kT/(β·Cc) is 58.3 uV rms. The pair and
the mirror give 109.0 uV, which is 3.5 times kT/(β·Cc) in power. Their drain
thermal noise alone gives 91.1 uV (a factor of 2.4, close to 2γ(1 + gm3/gm1) with
gm3/gm1 = 1.1 from the gm/ID of 19 and 17), and their induced gate noise, which
rises with frequency, makes up the rest.

Because gm1 cancels, more bias current raises the loop bandwidth as much as it
lowers the noise density. Only a larger Cc, a smaller gm3/gm1 or a larger β lowers
this part. The other 70.3 uV does not depend on Cc. Its largest terms, the output
PMOS and the nulling resistor, reach VC through the compensation branch over a
band set by gm2 and the load on VC rather than by the loop.

The ck2 part leaves 1.77 fF for ck1, which is 44.3 uV at VC. The 70.3 uV that does
not depend on Cc is already over that, so no Cc meets the row by itself. Even
with that part removed, the pair and the mirror would have to fall by 6.1 in
power, to a Cc of about 19 pF and a second Miller capacitor of 48 pF at 2.5 Cc.
To keep the unity-gain frequency over 17 MHz at fast, gm1 must rise by the same
factor to about 3.6 mS (0.6 mS now), which at gm/ID 17 is a 420 uA tail with each half of the
pair 1680/2 um. That adds about 350 uA to op-amp A, so the supply would be
near 1.6 mA at tt (1.24 mA now) and inside 2.4 mA. The wider pair adds gate
capacitance at X, which lowers β again.

Attempts
--------

Each attempt was run with ``signoff sim signoff/sorvane.toml cvc_noise --corner
tt`` on a scratch copy of the project. The op-amp is simulated from its
extraction, so attempt (b), which changes the op-amp's schematic, was run with
``--schematic`` and is compared with the unchanged schematic (5.20 fF). The cost
column comes from the opamp_ac bench on the same copy.

.. list-table::
   :header-rows: 1

   * - attempt
     - bench, corner
     - scratch change
     - noise_ff
     - cost
   * - (a) bias doubled
     - cvc_noise, tt, extracted op-amp
     - IBA mirror of 8 units instead of 4, so 20 uA into op-amp A
     - 6.13 fF (151.5 uV)
     - op-amp A draws 1091 uA instead of 552 uA. opamp_ac with its bench bias at 20 uA gives 70.6 MHz and 58.6 degrees at tt
   * - (b) Miller capacitors doubled
     - cvc_noise, tt, schematic
     - xcc and xcc2 each repeated (6.35 pF and 16.0 pF)
     - 4.56 fF (111.7 uV)
     - opamp_ac on the schematic gives 20.4 MHz at tt (29.8 before) and 15.6 MHz at fast (24.4 before), below 17 MHz. 11.2 pF more MIM
   * - (c) band-limiting capacitor at VC
     - cvc_noise, tt, extracted op-amp
     - 10 pF cap_cmim (81.6/81.6 um) from VC to VSS in the CVC path and in the opamp_ac deck
     - 4.83 fF (118.4 uV)
     - phase margin 57.6 degrees at tt (68.3 before) and 52.3 degrees at fast (62.5 before), below 55

In (a) the pair and the mirror rose to 127.8 uV, and the output PMOS and the
nulling resistor to 48.0 and 44.6 uV. In (b) the pair and the mirror fell from
106.2 to 83.4 uV, a factor of 0.62 in power, close to the 0.68 by which the
measured unity-gain frequency fell. Neither reaches one half because the zero of
the nulling resistor moves down with Cc. The rest stayed at 74 uV. In (c) the
pair and the mirror stayed at 107.0 uV, while the output PMOS fell to 22.9 uV,
the nulling resistor to 29.7 uV and the CVC switches to 13.5 uV.

Conclusion
----------

No attempt meets 2 fF, and (b) and (c) each miss another row at fast (opamp_ugbw
and opamp_pm). The row stays printed as unmet with the product's figures of
5.27, 4.47 and 6.46 fF at tt, slow and fast. The lowest tt figure of the
attempts was 4.56 fF, on the schematic with the Miller capacitors doubled, which
fails the bandwidth row. Meeting the row would take both a first stage near
19 pF of Cc with six times its gm1, and a wideband part brought down from 70 uV
to well under 44 uV.
