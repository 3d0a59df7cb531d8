.. ---------------------------------------------------------------------------
.. design_notes.rst     design failures met while building quoin-pga
.. ---------------------------------------------------------------------------

=======================
quoin-pga design notes
=======================

1 First-cut failures
====================

Each failure below was seen in simulation while the first cut was built.
The figures come from ``signoff sim signoff/quoin_pga.toml BENCH --corner C``
on the schematic at the corner named (tt where none is), or from operating
points of the same netlists.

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
     - CMFB2 sinks the cm1 diode current in pga_input, so its loop has the
       gain of both stages, and pga_output gains a port, cm1, for it. The
       error fell to 2 to 10 mV over the corners.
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
     - The load reference has half the Vov, and the loads carry 240 uA at
       rest (item 12 gives their length).
   * - 6
     - The loop opened at cm1 read a negative loop gain at DC at gains 1
       and 2.
     - With cm1 open no common-mode control is left on the first stage. The
       tail's output conductance, driven from the outputs through the
       string, then closes a positive common-mode loop.
     - The tail is cascoded, and the CMFB1 keeper drives its own small
       sources instead of the cm1 line, so opening cm1 leaves the keeper in
       place and the plant stable. Both probes now read the same loop.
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
   * - 12
     - At ss_cold and 1.62 V the top gap reached 400 mV.
     - At L = 0.5 um the loads lost a third of their current between the
       reference's 0.7 V and the 0.2 V across them at the top of the swing.
     - The loads and their reference are L = 1 um, and the loads are 24
       times the reference.
   * - 13
     - At ff_hot the DC gain at gain 8 with 0 V fell to 60 dB.
     - The folding nodes rose to 0.38 V and left the pair 70 mV of Vds.
     - The NMOS cascode gate diode runs at 9 times the cascode's current
       density instead of 16, so the folding nodes sit at 2 Vov.
   * - 14
     - The net capacitance at midp went negative near 60 MHz.
     - With Rz near 1.4 kOhm the Miller branch turns resistive above
       50 MHz, and the Cnm branch's negative term is left.
     - Rz is about 1.2 kOhm, traded against the gain-1 margin.
   * - 15
     - The offset sigma at gain 1 was 5.6 mV.
     - Perturbation runs gave the shares: the string's common-mode
       conversion and the lvt top sources as much as the pair.
     - Every mirror is L = 4 um, the steered top share is small, and the
       string has 224 units in series (item 17).
   * - 16
     - With the CMFB1 sources steered to L = 4 um the common-mode margin
       fell to 37 degrees.
     - Their gate capacitance put a pole on the cm1 line at 9 MHz.
     - The steered sources carry 12 uA at L = 2 um, W = 8 um.
   * - 17
     - The gain from the source EMF missed 1% by 2.7 to 5.6% at the resistor
       corners with a 29 kOhm string.
     - res_high_po moves -15% to +18% over the corners and the external
       1 kOhm does not.
     - The string is 224 kOhm, so the source is under 1/24 of the input
       resistance at gain 8, and an equal-RC MIM ladder across its segments
       keeps the feedback factor flat against the summing-node capacitance.
   * - 18
     - With a single 0.5 pF lead capacitor across the last segment the
       gain-4 step took 434 ns at ss_hot.
     - The capacitor made a pole-zero doublet at 2.8 MHz in the closed-loop
       gain.
     - The capacitor ladder (45 ns on every segment) has no doublet.
   * - 19
     - The net capacitance at midp read -167 fF at 63 MHz at ff, 1.98 V,
       -40 C with R and C high, and -26 fF at fs, 1.98 V, -40 C (R10).
     - Above the output pole the output node integrates, and the Miller
       branch adds Cc (1 - gm2 Rz Cc / CL) / (1 + (w Rz Cc)^2) to midp. The
       term turns negative once gm2 Rz Cc / CL passes about 1, which fast
       cold devices and high-R poly reach together. Item 14 blamed the Cnm
       branch; a series resistor on it (Rn Cnm = Rz Cc) only moved -167 to
       -131 fF.
     - Rz is W = 1.41 um, L = 2.5 um (about 0.8 kOhm at tt). The worst
       crossing reads +239 fF, the gain-1 margin 78.2 degrees at tt.

2 Attempts on missed rows
=========================

Each row that missed its limit is listed below with the change of each
attempt and the figure that followed, from the same bench on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 12 6 50 32

   * - Row
     - Try
     - Change
     - Result
   * - function
     - 1
     - 14 kOhm string, taps counting the 1 kOhm source
     - 25.4% at ss_cold (with load compression), 10.1% at ff_cold
   * - function
     - 2
     - 29 kOhm string, larger loads
     - 5.6% at ff_cold, 0.12% at tt
   * - function
     - 3
     - 224 kOhm string with an equal-RC capacitor ladder
     - 0.77% at ff_cold, met at every corner
   * - pm_cm
     - 1
     - weak CMFB1 and CMFB2 both on the cm1 line
     - not defined at gains 1 and 2 (negative DC loop gain at cm1)
   * - pm_cm
     - 2
     - the plan's split: strong CMFB1 on cm1, CMFB2 steering the output
       loads with Miller capacitors to vcmfb
     - 35 to 45 degrees; the two loops crossed within a factor of 1.3 of
       each other and coupled through Cc
   * - pm_cm
     - 3
     - weak keeper off the cm1 line, fast steered sources
     - 66.2 degrees worst, met
   * - offset
     - 1
     - L = 1 and 2 um mirrors, 1.41 um string units
     - 5.62 mV
   * - offset
     - 2
     - L = 2 um mirrors
     - 3.73 mV
   * - offset
     - 3
     - L = 4 um mirrors, wider units, then the 224-unit string
     - 2.26 mV, and 2.57 mV with the present string, met
   * - swing_high
     - 1
     - loads 22 x the bias at L = 0.5 um
     - 401.6 mV at ss_cold
   * - swing_high
     - 2
     - 29 kOhm string, 94 kOhm sense resistors
     - 229 mV at ss_cold
   * - swing_high
     - 3
     - loads at L = 1 um, 24 x the bias
     - 121 mV at ss_cold, 53 mV with the present string, met
   * - dc_gain
     - 1
     - first cut
     - 60.1 dB at ff_hot
   * - dc_gain
     - 2
     - cascodes at L = 1 um
     - 63.9 dB at ff_hot
   * - dc_gain
     - 3
     - folding nodes at 2 Vov
     - 79.1 dB at ff_hot, met
   * - ugb
     - 1
     - first cut
     - 24.9 MHz at ss_cold
   * - ugb
     - 2
     - resized core
     - 28.3 MHz at ss_cold, met
   * - cnet_mismatch
     - 1
     - first cut
     - -11.4 fF in 2 of 60 values
   * - cnet_mismatch
     - 2
     - larger loads, Rz near 1.4 kOhm
     - -130.8 fF
   * - cnet_mismatch
     - 3
     - Rz near 1.2 kOhm
     - 25.4 fF lowest with the present design, met
   * - cnet (R10)
     - 1
     - Cnm branch with its own series resistor of 11 Rz units
     - -130.6 fF at ff, 1.98 V, -40 C, R and C high; -16.4 fF at fs,
       1.98 V, -40 C
   * - cnet (R10)
     - 2
     - Rz at L = 3 um, no resistor on the Cnm branch
     - +99.7 fF and +204.3 fF at the same crossings
   * - cnet (R10)
     - 3
     - Rz at L = 2.5 um
     - +239.2 fF and +333.5 fF; 341.6 fF lowest over 30 seeds at ss_cold
       and 366.1 fF at ff_cold; met
   * - vocm
     - 1
     - CMFB2 steering the loads through a diode-loaded amplifier
     - 85.1 mV at ss_cold
   * - vocm
     - 2
     - CMFB2 through the first stage
     - 22.4 mV at ff_cold
   * - vocm
     - 3
     - top sources re-centred
     - 10.3 mV worst, met

