.. ---------------------------------------------------------------------------
.. design_notes.rst     design failures met while building quoin-pga
.. ---------------------------------------------------------------------------

=======================
quoin-pga design notes
=======================

1 First-cut failures
====================

Each failure below was seen in simulation while the first cut was built.
The figures come from ``signoff sim signoff/quoin_pga.toml BENCH --corner tt``
on the schematic, or from scratch operating points of the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - N
     - Failure
     - Cause
     - Fix
   * - 1
     - PMOS diodes needed 1.1 to 1.3 V of Vsg at 10 uA, and the bias and
       CMFB2 stacks did not fit at 1.62 V.
     - The kit's pfet_01v8 has a threshold near 1 V.
     - Every PMOS in the core and in pga_bias is pfet_01v8_lvt.
   * - 2
     - The first stage rested with midp near 0.15 V and both outputs near
       1.65 V.
     - The PMOS cascode gate diode was too strong, so the top sources sat in
       triode and could not carry their share.
     - The diode is W/L = 1, which leaves about 0.4 V across the sources.
   * - 3
     - With CMFB2 steering the output loads through a diode-loaded error
       amplifier, the output common mode sat 45 mV high.
     - Such an amplifier gives a loop transconductance of only about
       20 / V times the steered current, near 0.7 mS here.
     - CMFB2 sinks part of the CMFB1 diode current on the cm1 line, so its
       loop has the gain of both stages. The error fell to 3 to 5 mV.
   * - 4
     - Open-loop gain fell to 64 dB when CMFB2 injected its current
       straight into midp and midn.
     - The injecting PMOS drains sat on the high-impedance first-stage
       outputs and shunted them.
     - The correction enters through the cascoded top sources (item 3).
   * - 5
     - At gain 2 the output compressed above 1.0 V differential, giving a
       gain of 1.94 in the function bench.
     - The PMOS loads carried 190 uA, too little for the 10 kOhm load and
       the string at the top of the swing.
     - The load reference has half the Vov and the loads are 22 times it,
       about 230 uA at rest. The swing row at 1.62 V is still missed.
   * - 6
     - The loop opened at cm1 read a negative loop gain at DC at gains 1
       and 2.
     - With cm1 open no common-mode control is left on the first stage. The
       tail's output conductance, driven from the outputs through the
       string, then closes a positive common-mode loop.
     - The tail is cascoded, which restored gains 4 and 8. At gains 1 and 2
       the margin at cm1 is still not defined, and the row stays open.
   * - 7
     - Half-wave gains at gain 8 read 8.16 and 7.78.
     - The offset was sampled at the source's zero crossing, where the
       closed-loop delay moves the output.
     - The offset is the output's mean over one period.
   * - 8
     - The settling bench's source kept rising after the step.
     - A behavioural pwl() extrapolates past its last point.
     - The table ends with a point at 1 s.
   * - 9
     - The loops bench gave the same margins at gains 2, 4 and 8.
     - ngspice's vector(4) holds 0 to 3, so every code decoded to gain 8.
     - The code tables start from vector(4) * 0.
   * - 10
     - No single lvt switch met both its on-resistance and its leakage at
       ff_hot with a pin at -0.3 V.
     - The lvt threshold falls with length, so a longer switch leaks as
       much.
     - Each tap has two switches in series, and the midpoint of every off
       pair is pulled to vss by the other enables.
   * - 11
     - A pfet_01v8 of W = 0.42 um in the start-up stopped the simulation at
       ss ("Pclm is not positive").
     - A kit model limit at that width.
     - The start-up pull-up is W = 0.55 um.
