Co-simulated control logic
==========================

The step-count testbenches (converter_12p and converter_24p) run the control
logic as its RTL in Icarus Verilog, inside ngspice's d_cosim device, in place
of the synthesised netlist of about 990 lv transistors. The analog blocks, the
level shifters and the always-on power control stay transistors. The view is
the subcircuit sorvane_ctrl in ``benches/ctrl_cosim.inc``, with the ports of
the synthesised netlist in the same order, so the top level instances it
unchanged. The wake row reads converter_24p, which gave the wake time of the
logic as transistors to 1 ns at tt, slow and fast. The supply current and the
count with the synthesised netlist (gates_count) are measured on
converter_gates, which keeps the logic as transistors.

Boundary
--------

Every signal between the RTL and the circuit passes through one of the kit's
standard cells, simulated as transistors and powered from the subcircuit's
VDDD pin, which is the switched rail VDDS at the instance. An input cell
(sg13g2_buf_1) feeds an adc_bridge, and a dac_bridge feeds an output cell that
drives the always-on isolation gates. The power control therefore sees real
gate inputs and real edges, and the cells stop driving when their rail is
off.

d_cosim holds every output low from the operating point until the RTL first
drives it. The outputs whose safe level is high leave the wrapper
``rtl/sorvane_ctrl_cosim.sv`` inverted and pass an inverter cell instead of a
buffer, so the converter starts in its safe state.

.. list-table::
   :header-rows: 1

   * - signal
     - direction
     - cell
     - inverted in the wrapper
   * - CLK, RST_N, PD, TRIP
     - in
     - sg13g2_buf_1
     - no
   * - ck1, hx, cmp_clk, FOUT, ready
     - out
     - sg13g2_buf_1
     - no
   * - ck2, ck2a, int_rst, bias_pd, pd_ack
     - out
     - sg13g2_inv_1
     - yes

The wrapper has one input vector and one output vector, because d_cosim maps
ports by position. The first bit of each vector is its most significant.

Delays and thresholds
---------------------

Every bridge and co-simulation delay is set in ``benches/ctrl_cosim.inc``.

.. list-table::
   :header-rows: 1

   * - element
     - value
     - what it stands for
   * - adc_bridge threshold
     - VDDD/2
     - the switching point of a flip-flop or gate input. Both thresholds are
       equal, because a band between them would give Icarus an unknown state,
       and 0 to x and x to 1 are both rising edges in Verilog.
   * - adc_bridge delay
     - 10 ps
     - nothing physical. The input cell carries the input delay.
   * - reset delay in the wrapper
     - 1 ps
     - nothing physical. d_cosim starts its inputs at 0 without an event, so a
       RST_N that is already low would never reach the asynchronous resets as
       an edge.
   * - d_cosim delay
     - 300 ps
     - clock to output of the synthesised flip-flops and the gate behind them,
       at the typical corner. It is the same at every corner.
   * - dac_bridge edges
     - 150 ps
     - the slew of a flip-flop or gate output into the output cell, which
       restores the edge that the next stage sees.

The fixed 300 ps moves every output alike. The closest phase edges, ck2a
falling ahead of ck2, are half a slot (31 ns) apart, so no decision depends
on it.

Building the RTL
----------------

``make cosim`` compiles ``rtl/sorvane_ctrl_cosim.sv`` and ``rtl/sorvane_ctrl.sv``
with ``iverilog -g2012 -s sorvane_ctrl_cosim`` into
``build/cosim/sorvane_ctrl.vvp``. The model line names it as
``$ROOT/build/cosim/sorvane_ctrl.vvp``, which signoff resolves in each run
folder. The design file itself is never edited for the co-simulation.

Simulator settings
------------------

ngspice cuts trtol to 1 for the whole circuit once any XSPICE device is
present. ``benches/ctrl_cosim.inc`` sets ``xtrtol=10`` in a control block ahead
of the testbench's own. The default of 7 gave the same counts and wake times
and took 202 against 178 CPU s at slow and 12 pF (see the failure note on the
run time of the co-simulated converter benches). 20 took 136 s, but two runs
stopped with a too-small time step with it (note 'Single stops of the
co-simulated converter benches at logic edges'). The testbenches integrate
with Gear at the default reltol, abstol and chgtol and a 5 ns maximum step, because
trapezoidal integration and longer steps stopped them (see the failure note on
time-step stops of the co-simulated converter benches). Gear with reltol 1e-4
also ran, at 2.4 times the CPU time. The option rshunt = 1e12 gives every node 1 pS to
ground, because nodes that only capacitors and off switches hold stopped
single runs at logic edges (see the failure note on single stops at logic
edges).

A run stops at the second FOUT edge, which ends the second judged ramp, to
keep it within 3 CPU minutes (see the failure note on the run time of the
co-simulated converter benches). The .tran end of 10.5 us at 12 pF and 7.5 us
at 24 pF only bounds a run whose ramps need more steps. The stop levels are
0.8 V for the rising edge and 0.3 V for the falling one, beyond VDDD/2 at
every corner.

Limits of the view
------------------

The view does not simulate the synthesised cells. What it leaves out, and
where that is simulated:

* the power-on of the real flip-flops on VDDS, the power-on reset releasing
  them and the isolation release: converter_gates, which runs them as
  transistors;
* the logic's supply current and leakage: converter_gates and powerdown;
* timing of the netlist at the slow and fast corners: not simulated here. The
  flow's rows judge the routed netlist's setup and hold slack at both corners
  with a 5% derate (``flow/run.sh``).

In power-down, VDDS in this view is loaded by 14 cells only. It charges through
the header during the VDDD ramp and floats near 1.06 V (converter_24p at tt),
where the synthesised logic would leak it down. The RTL stays in reset all the
same, because the power-on reset holds its RST_N low while the power-down
latch is set.

Results
-------

Step counts of the sign-off run in the CI run of commit 613cd8d (run sorvane),
on the extracted CVC core. N is the count of the first two ramps after wake,
N_ratio the capacitor-ratio value with the unit capacitor at the corner, the
error the worse of the two, and rule the count less the design rule's integer
ceil(N_ratio - 0.5). The time is the wall time of each run folder, on an 8-core
machine running eight single-thread runs at once, so it bounds the CPU time
from above.

.. list-table::
   :header-rows: 1

   * - testbench
     - corner
     - N
     - N_ratio
     - error
     - rule
     - wake (us)
     - time (s)
   * - converter_12p
     - tt
     - 4, 4
     - 3.557
     - +0.443
     - +0
     - 5.99
     - 138
   * - converter_12p
     - slow
     - 4, 4
     - 4.044
     - -0.044
     - +0
     - 5.99
     - 144
   * - converter_12p
     - fast
     - 3, 3
     - 3.101
     - -0.101
     - +0
     - 5.49
     - 115
   * - converter_24p
     - tt
     - 2, 2
     - 1.524
     - +0.476
     - +0
     - 4.99
     - 113
   * - converter_24p
     - slow
     - 2, 2
     - 1.700
     - +0.300
     - +0
     - 4.99
     - 117
   * - converter_24p
     - fast
     - 1, 1
     - 1.354
     - -0.354
     - +0
     - 4.49
     - 90

Each run took 90 to 143 s of wall time, within the 3 CPU-minute aim a run,
with three record runs outside CI sharing the machine at the lowest
priority.

Records outside the sign-off run, on the extracted core:

.. list-table::
   :header-rows: 1

   * - record
     - make target
     - run
     - result
   * - converter_24p with VDDA and the converter's instance swapped in the
       deck
     - converter-robustness
     - converter_24p-tt-reordered
     - N = 2, 2, error +0.476, wake 4.99 us, the same as the committed order
   * - converter_24p with VR1, VR2 and VCR each through 1 kohm instead of
       50 ohm
     - converter-robustness
     - converter_24p-tt-rref1k
     - N = 1, 1, error -0.524, wake 4.49 us: it converges and meets the row,
       and the reference's drop under the switched charge moves the count by
       one
   * - converter_12p with every cap_cmim 8% high (design review S1)
     - converter-caps-high
     - converter_12p-tt-caps-high
     - unit 1.080 pF, N_ratio 3.945, N = 4, 4, error +0.055
   * - converter_12p over mismatch at fast, nominal and eight fixed-seed
       samples (design review DR3)
     - converter-mismatch-fast
     - converter_12p-fast-mismatch
     - N = 3, 3 in all nine runs; error -0.101 nominal and -0.105 to -0.100
       over the samples (row steps_12p_mismatch, met), 1593 CPU s in all

The two converter-robustness runs took 302 CPU s together, and the caps-high
run 213 CPU s.

Further records, run with ``signoff sim records/converter_records.toml BENCH``,
outside the sign-off run:

.. list-table::
   :header-rows: 1

   * - record
     - run
     - result
   * - converter_4p, the low end of the range (design review R11), circuit of
       commit 5d1e7ef
     - converter_4p-tt, converter_4p-slow, converter_4p-fast
     - N = 31, 31 against N_ratio 32.03 at tt (rule_error -1, wake 19.49 us);
       52, 52 against 50.19 at slow (+2); 21, 21 against 22.23 at fast (-1).
       Compared with the model in the note on the model.
   * - converter_24p_nodes_low and converter_24p_nodes_high, wake with the
       floating nodes at a rail (design review R9)
     - converter_24p-tt-nodes-low, converter_24p-tt-nodes-high
     - the figures of converter_24p, in the note on the power-down domains
   * - rst_midramp, RST_N low for 100 ns in a ck1 phase (design review R12)
     - rst_midramp-tt, -slow, -fast
     - in the note on the power-down domains
   * - opamp_reset_kick, the second Miller plates through the resets at fast
       (design review R14)
     - opamp_reset_kick-fast-21p, opamp_reset_kick-fast-24p
     - in the failure note 'Reset kick on the second Miller plates'
