.. ---------------------------------------------------------------------------
.. design_review.rst     review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=========================
quoin-pga design review
=========================

1 Findings
==========

The plan was reviewed before design by reviewers who had no part in it. A
second reading of the plan added R9. The table below gives each failing
case, its severity, the fix in the design, and the bench that covers it as
the benches now stand. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Offset referred at gain 8 and divided by 8 hides gain 1, where the
       amplifier's offset reaches the pins with a noise gain near 1.9.
     - The offset bench measures every code and divides by the gain it
       measures. The row holds gain 1. The pair is 400 / 0.5 um a device.
     - offset, 30 seeds, every code. The row is missed (5.6 mV sigma at
       tt) and open.
   * - R2
     - serious
     - The second pole left out the grounded 2 Cnm and the string current,
       so the margin at ss_hot was overstated.
     - Cnm is one 0.2 pF unit a side, Cc is 11 units, and the PMOS loads
       carry the string current on top of the output pair's.
     - openloop and stability at every corner, and stability over 30 seeds.
   * - R3
     - serious
     - A full-scale output at gain 1 needs pins near -0.63 V, which
       forward-biases the off switches and overloads the loads.
     - The pins stay within -0.3 to 0.9 V, and each off switch pair has its
       midpoint pulled to vss.
     - swing at gain 8 and 1.62 V; function with the gain taken on each
       half-wave and the gain-1 pins at -0.3 V.
   * - R4
     - serious
     - At ff, 1.62 V, 125 C and gain 8 the lvt pair could leave saturation.
     - The pair's n-well is tied to vdd, and ff_hot is a locked corner.
     - openloop takes the lower DC gain of gain 1 with 0.2 V and gain 8
       with 0 V, at every corner.
   * - R5
     - serious
     - A start-up that kicks through a capacitor fails a slow ramp, and the
       summing nodes can leave the pair's range during a ramp.
     - pga_bias removes the zero-current state at DC with an always-on
       weak pull-up, a sense device and a kick device.
     - startup: ramps of 10 ns, 1 us and 1 ms at gain 1 with 0.2 V, and a
       DC sweep of vdd from 0 V that must end on the running current.
   * - R6
     - minor
     - A fixed 0.1 V source step gives 0.33 V at the output at gain 4.
     - The source step is 0.4 V over the gain measured from two operating
       points, and the bench prints both.
     - settling.
   * - R7
     - minor
     - Sinks of 50 uA against a 60 uA tail cut a cascode leg off in a step.
     - Each sink carries 70 uA.
     - settling at every corner.
   * - R8
     - minor
     - The CPU budget left out the seeds and the extracted re-runs.
     - Only stability at gain 1, offset, cnet and psrr run the 30 seeds.
     - one whole signoff run in CI.
   * - R9
     - serious
     - With the gain defined at the pins, the 1 kOhm source gives 0.88,
       1.65, 2.95 and 4.87 from the source EMF, and no bench sees it.
     - The gain is defined from the source EMF. The taps count the 1 kOhm
       as 6 units of 1/6 kOhm, so Rin is 39, 24, 12 and 4 units of the
       84-unit string. The function and settling benches measure from the
       EMF.
     - function. It is met at tt (0.31%). The external 1 kOhm does not
       track res_high_po, so the high and low resistor corners move the
       gain by 2 to 10% and the function row is open there.
