.. ---------------------------------------------------------------------------
.. design_review.rst     review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=========================
quoin-pga design review
=========================

1 Findings
==========

The plan was reviewed before design by reviewers who had no part in it. A
second reading of the plan added R9. A review of the first cut, with its
own decks at crossings of the ranges and with mismatch away from tt, added
R10 to R14. The table below gives each failing
case, its severity, the fix in the design as built, and the bench that
covers it. Every bench named runs in ``signoff run`` at the five corners,
with the drawn core, bias and decoder simulated from their extracted
netlists and the ladder from its schematic, and the mismatch benches over
30 seeds at tt (and at ss_cold and ff_cold where the row says so).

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
       amplifier's offset reaches the pins with a noise gain near 2.
     - The offset bench measures every code and divides by the gain it
       measures. The row holds gain 1. The pair is 400 / 0.5 um a device,
       every mirror is L = 4 um, and the string's 224 units in series keep
       its common-mode conversion small.
     - offset over 30 seeds, every code: 2.57 mV sigma at gain 1.
   * - R2
     - serious
     - The second pole left out the grounded 2 Cnm and the string current,
       so the margin at ss_hot was overstated.
     - Cnm is one 0.2 pF unit a side against a 10-unit Cc, and the loads
       carry the output pair's current and the string's.
     - openloop and stability at every corner, stability over 30 seeds.
   * - R3
     - serious
     - A full-scale output at gain 1 needs pins near -0.63 V, which
       forward-biases the off switches and overloads the loads.
     - The pins stay within -0.3 to 0.9 V. Each tap has two series
       switches with the off midpoint pulled to vss, and the loads hold
       their current at 150 mV across them.
     - swing at gain 8 and 1.62 V with the low pin at -0.3 V; function
       with the gain taken on each half-wave and the gain-1 pins at -0.3 V.
   * - R4
     - serious
     - At ff, 1.62 V, 125 C and gain 8 the lvt pair could leave saturation.
     - The pair's n-well is tied to vdd and the folding nodes sit at 2 Vov
       of the cascodes, about 0.26 V at ff_hot.
     - openloop takes the lower DC gain of gain 1 with 0.2 V and gain 8
       with 0 V, at every corner.
   * - R5
     - serious
     - A start-up that kicks through a capacitor fails a slow ramp, and the
       summing nodes can leave the pair's range during a ramp.
     - pga_bias removes the zero-current state at DC with an always-on
       weak pull-up, a sense device and a kick device.
     - startup: ramps of 10 ns, 1 us and 1 ms at gain 1 with 0.2 V, the
       kick gate checked off after each, and a DC sweep of vdd from 0 V
       that must end on the running current.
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
     - Only stability at gain 1, offset, cnet and psrr run the 30 seeds at
       tt, and cnet and stability at ss_cold and ff_cold.
     - one whole signoff run in CI; its spec group took 190 s of wall time
       on 8 cores with the extracted core.
   * - R9
     - serious
     - With the gain defined at the pins, the 1 kOhm source gives 0.88,
       1.65, 2.95 and 4.87 from the source EMF, and no bench sees it. A
       fixed correction cannot recover it, because res_high_po moves the
       ratio with its corner.
     - The gain is defined from the source EMF, and the taps count the
       1 kOhm source as two half units of the 448-unit, 224 kOhm string.
       The source is then under 1/24 of the input resistance at gain 8,
       and an equal-RC capacitor ladder across the string segments keeps
       the summing-node pole out of the loop.
     - function at every corner, 0.77% worst (ff_cold), and the project's
       row gain8_emf on gain 8 from the EMF; settling and stability at
       every corner.
   * - R10
     - serious
     - The net capacitance at midp and midn turns negative: -167 fF at
       63 MHz at ff, 1.98 V, -40 C with R and C high, -26 fF at fs,
       1.98 V, -40 C, and -24.3 fF in mismatch at ss_cold. The locked
       mismatch rows run at tt only.
     - Above the output pole the Miller branch adds
       Cc (1 - gm2 Rz Cc / CL) to midp, which turns negative where fast
       devices and high-R poly meet. Rz is shortened from L = 4 to
       L = 2.5 um, so gm2 Rz Cc / CL stays below 1 at the crossings.
     - The project's rows cnet_mismatch_cold and pm_diff_mismatch_cold
       (30 seeds at ss_cold and ff_cold) in CI: 617.9 fF and 76.5 degrees
       lowest on the extracted core. The crossing corners cannot join the
       configuration, which holds the five locked corners, so they are
       covered by the crossings run of the design notes (section 3).
   * - R11
     - serious
     - Settling was measured only across zero. At gain 4 and ss_hot the
       0.9 to 1.3 V step took 533 ns, and 0.8 to 1.2 V 485 ns; every step
       overshot by 5 to 7% with a tail of some 300 ns.
     - The bench steps 0.4 V differential at seven places (-0.2 to +0.2
       and back, +0.8 to +1.2 and back, -0.8 to -1.2 and back, 0.9 to
       1.3), each printed as settle_ns, so the locked row holds the worst.
       The tail was the doublet of R12; the retuned ladder removes it.
     - settling at every corner: 309.6 ns worst (ss_hot, 0.9 to 1.3 V) on
       the extracted core.
   * - R12
     - serious
     - The closed-loop response peaked by 0.5 to 0.7 dB at gains 2 and 4
       while the margin at the last crossing read 75 to 82 degrees: the
       loop gain came within 70 degrees of -180 at 2 to 3.5 MHz.
     - The summing node (input pair, switches and the string's own poly,
       about 0.52 pF a side) sits across the ladder, so equal RC on every
       segment left a doublet. The segment RC now rises from 36 ns at the
       pin to 58 ns at the output.
     - closedloop at every corner and the project's row closedloop_peaking
       (at most 0.1 dB at every gain): 0 dB at all five corners.
   * - R13
     - serious
     - cap_mim_m3_1 carries no bottom plate, so the ladder's 11 to 19 fF a
       tap of met3 to substrate was left out.
     - Each ladder MIM has its plate in the netlist as a marked estimate
       (12.37 aF/um2 and 40.99 aF/um), on the pin, on the output or on the
       tap nearer the pin, and the ladder was retuned with them.
     - settling and closedloop at every corner run with the estimates; they
       are dropped once the ladder is drawn and extracted.
   * - R14
     - minor
     - pga_core had no midp and midn pins, so cnet and a stage fit could
       not reach a drawn core.
     - Both are ports of pga_core, labelled on metal in its layout.
     - cnet reaches them through the core's pins.

2 Review of the changed ladder and compensation
===============================================

The ladder's capacitors, Cc and the CMFB2 sense network changed while the
corners were closed (design notes, items 20, 29 to 31). A reviewer who had
no part in the design read only the specification and a description of the
three changes, and worked by hand and with an ideal-amplifier model of the
ladder. The findings, and what covers each, are below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 26 28

   * - ID
     - Severity
     - Failing case
     - Disposition
     - Covered by
   * - F1
     - serious
     - The tuned ladder is no longer a compensated divider, so settling
       depends on the R C product: with an ideal amplifier the gain-4 step
       creeps with a 55 ns tail, and R and C both high could pass 400 ns.
     - The transistor runs do not show it: the locked ss_hot and ss_cold
       corners have R and C high and read 309 and 286 ns, and the crossings
       with fast devices and R and C high read 331 and 336 ns.
     - settling at every corner in CI; the crossings run of the design
       notes (section 3).
   * - F2
     - minor
     - The slow tail near the top of the range may be large-signal, so a
       linear retune at one level can hide it.
     - The settling bench steps at seven places, low, centre and top,
       each printed, at every corner.
     - settling.
   * - F3
     - minor
     - The flat closed-loop response droops inside the band (about 0.3 dB
       at 1 MHz by the ladder alone).
     - The closedloop bench prints the loss at 1 MHz for each gain, and
       the datasheet gives it with the closed-loop response at every gain:
       0.10, 0.14, 0.20 and 0.29 dB at gains 1, 2, 4 and 8 at tt
       (extracted core).
     - closedloop at every corner; datasheet, section 4.
   * - F4
     - serious until run
     - Cc at 10 units leaves 10% of UGB margin, which a high MIM corner
       could take.
     - The locked ss_cold and ss_hot corners have R and C high: 27.4 and
       29.0 MHz on the extracted core.
     - ugb at every corner.
   * - F5
     - minor
     - The margins were quoted without saying at which gains, with or
       without mismatch, and with all three changes in place.
     - All rows were re-run together on the extracted core: margins at
       every gain, both CM probes, and 30 seeds at tt, ss_cold and ff_cold.
     - stability, loops, pm_diff_mismatch and pm_diff_mismatch_cold.
   * - F6
     - minor
     - The sense bridge leaves a doublet near 1.2 MHz in the CM loop, so a
       common-mode step settles with a part of about 16% and a 130 to
       145 ns time constant.
     - It reaches the differential output only through mismatch. No bench
       records a common-mode step, and the specification has no row for
       it.
     - not measured.
   * - F7
     - minor
     - A final value taken from a short window flatters settling when tails
       of 55 and 130 ns are present.
     - The final value is the mean of the last 5% of a record that runs
       1.8 us past the step, and the measurement fails if the record still
       moves there.
     - settling; tests/test_settle.py.

3 Review of the decoder's break-before-make
===========================================

The decoder was planned as plain combinational logic. After its gate
netlist showed overlapping enables (design notes, item 33) it gained an
interlock: each enable is its code and none of the other three. A reviewer
who had no part in the design read the specification and a description of
the change, and ran the gate netlist in ngspice with the ladder as load,
OpenSTA on the typed-out netlist and Icarus on the RTL. No lock-up, ring or
overlap was found in any case that was run: every ordered code change at
slow, typical and fast, both pins changing with -1 to +1 ns of skew, a
glitch of 0.1 to 1.2 ns on gain0, and supply ramps of 100 ns with the pins
low or at mid-supply. With static pins only one code line can be high, so
one-hot is the only stable state. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 26 28

   * - ID
     - Severity
     - Failing case
     - Disposition
     - Covered by
   * - D1
     - minor
     - OpenSTA cuts the interlock's loops at arcs of its own choice. Its
       worst path (slack 2.10 ns at the slow corner, no wire load) runs
       through three enables releasing one after another, which no code
       change produces, while some real paths, such as en8 rising after
       en4 falls, pass through cut arcs and are not timed. One real path
       timed alone arrives at 4.89 ns, 3.11 ns of slack.
     - Not changed. Every slack that was found is positive, and the
       flow's figure is the tool's cut, not a chosen one. Disabling the
       twelve sensing arcs and timing each release path in a pass of its
       own would make the figure exact.
     - flow (slack as the tool cuts the loops); the review's OpenSTA run.
   * - D2
     - minor
     - The RTL benches check only the settled code. With the interlock
       removed from the RTL they still pass (32 and 16 checks, no
       failure), and with zero delay no overlap can be seen.
     - Not changed. The overlap is measured on the routed gate netlist
       by the transistor bench, which would catch a lost interlock. A gate
       bench with the flow's delays is not built.
     - decoder (overlap_ns at every corner).
   * - D3
     - minor
     - The change from code 11 to 00 has the thinnest dead time, 0.07 ns
       at ff, 1.98 V, -40 C (0.13 ns at tt, 0.24 ns at ss, 125 C), because
       gate1 senses en8 two buffers before the pin while every other gate
       senses one buffer before it. The margin depends on where the
       resizer puts its buffers.
     - Not changed. No overlap occurs, and the summing node's dip at a
       change comes from the charge of the switch that turns off, not
       from the dead time.
     - decoder_overlap at every corner.
   * - D4
     - minor, latent
     - flow/netlist_to_spice.py skipped any instance that was not a kit
       cell without a word: a kept interlock module in 6_final.v left en1
       undriven and the script exited 0.
     - Fixed. The script fails on an instance that is not a kit cell and
       on an enable that is not driven by exactly one cell output.
     - tests/test_netlist_to_spice.py.

The kit has no Liberty at 125 C, so the flow's slow corner is ss at 100 C
and 1.60 V. The decoder bench runs the gate netlist at 125 C in ss_hot and
ff_hot.

4 Review of the drawn core, the model, the logic and the datasheet
=====================================================================

The landed core, model, decoder and datasheet were read as built and run
on a copy at the locked corners, at crossings and with mismatch at four
extremes. Every locked row held. The table below gives the findings that
did not.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 26 28

   * - ID
     - Severity
     - Failing case
     - Disposition
     - Covered by
   * - R15
     - minor
     - The README no longer opened with its table of results.
     - Fixed. ``make rows`` types a short table of the main rows under
       the block diagram from the same run as the datasheet, and names
       that run.
     - quoin/rows.py and tests/test_rows.py.
   * - R16
     - minor
     - A plain ``make`` regenerated the ladder netlist, and the set-up took
       three commands.
     - Fixed. ``make`` runs the function bench at tt, as ``make sim`` does,
       and the set-up is ``bash .ci/run`` and ``make``.
     - the README's set-up on a fresh clone.
   * - R17
     - minor
     - Noise and THD ran on the model at tt only, while the transistors'
       THD at gain 1, 1 MHz and 1 V peak reads -63 dB at ss_hot against
       -88 dB at tt.
     - Fixed. ``make sweeps`` fits the model at every corner and runs both
       sweeps there. The datasheet gives the worst corner beside tt, and
       the transistor comparison at tt and ss_hot stays.
     - doc/results/thd_worst.csv, noise_total.csv; tests/test_sweep.py.
   * - R18
     - serious
     - THD at gain 1, 100 kHz, 1 V differential peak and 0.1 V source
       common mode read -48.7 dB at ff_hot and -56.7 dB at ss_hot on the
       transistors (thd bench).
     - Fixed in the ladder. The off tap-side switches of taps t8 and t4,
       which a pin at -0.4 V takes to -0.2 V, are narrow standard-vt
       devices (design notes, item 42): -84.0 dB at ff_hot and -84.5 dB at
       ss_hot. Gain 8 at the same amplitude is held by the output stage,
       not the switches, and stays open (row thd_g8).
     - thd bench, rows thd_g1 and thd_g8 at every corner.
   * - R19
     - minor
     - Outputs run over the ladder coupled to its taps, which the lumped
       routes omit: gain-4 settling 426 ns at ss, 1.98 V, 125 C on the flat
       top.
     - Fixed. Outputs routed round the ladder, last MIM 0.745 pF.
     - row top_settling (signoff/pga.toml).

5 Review of the plan beyond the specification
==============================================

A reviewer with no part in the plan read its section on the whole IP
drawn, power-down and gain changes against the whole design. N3 is
closed by the drawn top, and the others by power-down and the gain-change
bench. The runs named are ``signoff sim signoff/quoin_pga.toml BENCH
--corner C`` with every leaf extracted, the power-down devices drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 26 28

   * - ID
     - Severity
     - Failing case
     - Disposition
     - Covered by
   * - N1
     - serious
     - Power-down current set by resistor paths (mid-supply divider,
       always-on start-up pull-up, mirror references running on their
       charge), 1.5 to 10 uA at tt against 1 uA.
     - Fixed. The divider is switched at both ends (XMZ5, XMZ6) with
       vmid held at vss, the start-up's pull-up has a series switch and
       its node is held low, and the four mirror references are clamped.
       The current is the mean over the 5 us before 100 us after pd
       rose: 5.3 nA from vdd at tt, 0.19 uA at ss_hot and 5.2 uA at
       ff_hot, where the output loads' leakage sets it.
     - powerdown at every corner, rows idd_pd_tt and idd_pd; the planted
       fault divider_top_switch.
   * - N2
     - serious
     - Outputs pulled to vss in power-down would draw about 0.1 mA each
       from the load's supply, which no current bench counts.
     - Fixed. midp and midn go to vss and the loads' gates to vdd, so
       both output devices are off. Each terminal's current is printed:
       up to 6 uA flows at each input pin and each output, through the
       strings and the loads, and each output rests at 0.77 to 0.97 V
       (datasheet, section 7).
     - powerdown at every corner, each terminal's current printed.
   * - N3
     - serious
     - The routes between the leaves reached no dynamic row.
     - Fixed. layout/routes.py reads each route's capacitance from the
       extracted top less the leaves' own, and types it into
       cells/pga_routed.spice and benches/loop_wrapper.spice, which every
       bench includes; CI extracts the top again and diffs both files.
       The routes are 2.7 to 55 fF (ampp 9.1, en1 to en8 10.7 to 13.1,
       outp and outn 53.7 and 54.7, bias lines 15 to 22).
     - settling, closedloop_peaking, stability, loops and decoder_overlap
       at every corner in ``signoff run signoff/quoin_pga.toml`` in .ci/run
       on a clean clone of commit f30ce10, every leaf extracted.
   * - N4
     - serious
     - A band of 0.1% of the new value cannot be measured for gain changes
       near zero output.
     - Fixed. A band of 0.5 mV fixed in volts and 0.15 V at the EMF, so
       that every output is inside the swing; the wake-up uses the same
       band with 2 mV for the common mode.
     - gainchange at every corner, row gainchange (pending at ss_hot);
       powerdown, row wake.
   * - N5
     - minor
     - Power-down devices inside the drawn core need a redraw and a re-run
       of its rows.
     - Fixed. The core's clamps and divider switches and the bias's
       power-down devices are drawn, DRC and LVS are clean, and every row
       is run on the extracted circuit.
     - ``signoff run`` of the three configurations in .ci/run.
   * - N6
     - minor
     - The wake-up can miss the start-up hazard at gain 1, 0.2 V, 1.62 V.
     - Fixed. Both wakes start from the power-down operating point at
       gain 1 with 0.2 V and at gain 8 with 0 V, and the kick gate is
       checked below 100 mV once the outputs have settled. The wake-up
       takes 1.47 us at tt and 1.85 us at ss_hot, set by the output
       common mode.
     - powerdown at every corner, row wake.
   * - N7
     - minor
     - The leakage estimate was booked to vdd at a corner outside the
       five.
     - Fixed. The current is read at each terminal at the five corners,
       so a switch's leakage, which flows at an input pin, shows there
       and not in vdd.
     - powerdown at every corner.
   * - N8
     - minor
     - The decoder's thinnest dead time depends on where the resizer
       puts one buffer.
     - Fixed. Each interlock gate reads the other enables on the nets
       that leave the block, after their final drivers (inv_12), and the
       netlist script checks it in the typed-out gate netlist.
     - decoder_overlap and gainchange at every corner.
