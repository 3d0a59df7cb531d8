.. ---------------------------------------------------------------------------
.. design_notes.rst     design failures met while building quoin-pga
.. ---------------------------------------------------------------------------

=======================
quoin-pga design notes
=======================

1 Design failures
=================

Each failure below was seen in simulation, items 1 to 18 while the first
cut was built and items 19 on while the corners were closed and the core
was drawn. The figures come from
``signoff sim signoff/quoin_pga.toml BENCH --corner C`` at the corner named
(tt where none is), on the schematic up to item 22 and on the extracted
core from item 23 on, or from operating points of the same netlists;
items 24 to 26 and 32 come from
``signoff run signoff/pga_core.toml --only drc,lvs``. Items 33 to 35 come
from the decoder's flow and its benches, and items 36 to 41 from the
model bench and the sweeps on the model. Item 42 comes from the thd bench
on the extracted core and from copies of its deck at ff_hot with the
ladder's switches changed. Items 43 to 46 come from the drawn ladder,
bias, decoder and top, with ``signoff run CONFIG --only drc,lvs`` and the
benches named. Item 49 comes from the function bench run by ``signoff sim``
on copies of quoin_pga.toml that list the named leaves' layouts, and from
copies of its deck with single devices changed. Item 50 comes from
``signoff run signoff/pga_core.toml --only drc,lvs`` and from the openloop
and powerdown benches run by ``signoff sim`` on copies of pga_core.toml and
quoin_pga.toml that list only the core's and the ladder's layouts. Items
51 to 54 come from the drawn bias with its power-down devices, with
``signoff run signoff/pga_core.toml --only drc,lvs`` and the powerdown and
startup benches run by ``signoff sim`` on copies of quoin_pga.toml that
take the decoder from its schematic (item 52 the core too) and the drawn
core with its power-down devices. Items 55 to 57 come from the powerdown
bench on the schematic at the corners named.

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

   * - 20
     - The closed-loop response peaked by 0.49 to 0.71 dB at gains 2 and 4
       at every corner (closedloop, schematic), while the margin at the
       last crossing read 75 degrees (R12).
     - The input pair, the switches and the string's own poly capacitance
       (about 0.52 pF a summing node, 0.78 fF a string unit) sit across
       the ladder and lower the feedback factor above 2 MHz; equal RC on
       every segment cannot balance that and leaves a doublet.
     - Each segment has its own MIM, from a nodal model of the ladder with
       the measured node capacitances, finished by a line search on the
       transistors: the RC rises from 36 ns at the pin to 58 ns at the
       output, with 6.96 pF a side, less than before. Peaking reads 0 dB;
       the closed-loop bandwidth at gain 1 fell from 12.0 to 8.0 MHz (tt).
   * - 21
     - The 0.9 to 1.3 V step at gain 4 took 552 ns at ss_hot (settling,
       schematic, ladder with its bottom plates), and a ladder tuned for
       the flattest magnitude still overshot by 3 to 5% (R11).
     - The same doublet, slower near the rails where the loop gain is
       lower. Flat magnitude and 0.1% settling are different targets.
     - The ladder is tuned for settling at every gain and corner. The last
       step was taken on the extracted core, where the schematic's best
       values overshot the 0.1% band by 0.02% at ss_hot and took 422 ns.
   * - 22
     - The ladder's MIM bottom plates were missing from the netlist (R13).
     - cap_mim_m3_1's model has no met3-to-substrate capacitance.
     - Marked estimates from Magic's sky130A figures, 5.8 to 15.9 fF a
       capacitor, on the lower-impedance end, tuned with the ladder.
   * - 23
     - LVS refused the first drawn core.
     - pga_input, pga_output and pga_comp still held their ideal wire
       estimates (Cw lines), which signoff's LVS does not accept.
     - The estimates are gone now that the core is drawn and extracted.
   * - 24
     - KLayout's deck found capm.11 and capm.2b_a in the compensation array.
     - The generated MIM unit's met3 plate reaches 1.66 um past capm, so at
       a 12.5 um pitch a neighbour's capm came 0.84 um from unrelated met3.
     - The pitch is 13.2 by 16 um, and the collectors keep 1.7 um from the
       plates.
   * - 25
     - LU.2 and LU.3 (latch-up tap distance) failed in the tall groups.
     - Diffusion in the middle of a group sat more than 15 um from a tap.
     - A tap bar runs between device rows; the wide mirrors are split into
       more, shorter fingers (XMPS 6 x 12.3 um, XMNS 8 x 14 um, XMTAIL
       12 x 16 um).
   * - 26
     - LVS found untied wells and substrate, then metal-2 notches and
       vertices off the 5 nm grid.
     - The supply columns missed the rings of the narrower groups; separate
       via pads left gaps under 0.14 um; halved coordinates fell off grid.
     - Every ring side and tap bar is strapped on metal 2 to the supply
       columns, one pad covers each via array, and coordinates snap to
       5 nm.
   * - 27
     - Cc read 5% high on the extracted core, and core_ugb at ss_hot 25.9
       MHz against 26.7 (openloop).
     - Magic counts the generated unit's whole metal-4 top plate over its
       own bottom plate as wiring, about 10 fF a unit beside the MIM.
     - Active units keep a 1.6 by 6.4 um metal-4 strip; midp to zp wiring
       fell from 109 to 33 fF.
   * - 28
     - After the core was compacted, 6 of 30 cnet samples at ss_cold read
       as low as -23 pF on the extracted core, and the DC gain fell 1.2 dB.
     - The header's vss track no longer reached the stack's vss columns,
       so the dummy MIM ring floated. LVS drops shorted dummies and did not
       see it.
     - The header track spans the wider of the stack and the array. The
       extracted netlist is checked for every dummy unit on vss after a
       layout change.
   * - 29
     - The common-mode margin fell from 65.3 degrees on the schematic to
       54.5 on the extracted core at ff_hot (loops, 7.2 MHz crossover).
     - Removing Magic's wiring capacitors net by net from the extracted
       netlist: the links between the 64 bars of the CMFB2 sense resistors
       gave 5 degrees, vcms 2.5, cm1o 1.5 and vmid 1. The 0.58 MOhm sense
       resistors and that wiring put a pole in the sense path near the
       crossover.
     - One MIM unit across each sense resistor (top plate on vcms), drawn
       as mirror images beside the resistor array: 61.6 degrees at ff_hot
       on the extracted core, 60.0 with the Cc of item 30. Item 31 made it
       two units a side.
   * - 30
     - The drawn core's unity-gain frequency read 25.2 MHz at ss_cold
       (openloop, extracted), 0.7% above the limit.
     - The core's wiring adds to midp, zp and the outputs; the schematic
       read 25.8 MHz.
     - Cc is 10 units a side instead of 11; two dummies take the places
       below the Cnm pair, which keeps both Cc centroids on the array's
       centre. 27.5 MHz at ss_cold; the margins lost about 1 degree.

   * - 31
     - The crossings run (section 3) read the output common mode 20.6 mV
       from mid-supply at ss, 1.62 V, 125 C with R and C low (function,
       extracted), over the 20 mV of vocm; the locked corners read 13.8 mV
       at most.
     - The first stage's top current is the sink less the pair and the
       fixed top source, a small difference of large currents, so the
       steering that CMFB2 must supply moves by +7% to -21% over the
       crossings; the error pair unbalances to supply it, and at 16 um it
       left 16.6 mV of input offset (schematic; operating points of
       XME1, XME2 and XMPX1). A wider pair lifts the CM loop's crossover
       and cut its margin to 52.3 degrees at ff_hot.
     - The error pair is W = 32 um, and the CM loop gets its margin back
       from a second bridge unit across each sense resistor and a MIM unit
       from vmid to each rail: 15.6 mV at that crossing, 15.9 mV worst over
       the crossings, 63.8 degrees at ff_hot (extracted). Attempts are in
       section 2.
   * - 32
     - KLayout's deck found m3.6 at the vmid bypass units.
     - A via2 and a via3 stacked on the vmid track left a 0.16 um2 metal-3
       pad, under the 0.24 um2 minimum.
     - One 0.4 by 0.7 um metal-3 pad at each stack.

   * - 33
     - The decoder as the stock flow first built it let two enables overlap
       by 0.07 to 0.23 ns at tt in 11 of the 12 code changes (decoder,
       gate netlist from the flow).
     - Each enable passed through a different gate type (nor2, and2b,
       nor2b, and2) ahead of its buffer, so falling and rising delays did
       not line up. An overlap turns a new tap pair on while its midpoint
       is still held at vss.
     - Break-before-make in the RTL: each enable is its code and none of
       the other three. No overlap at tt, ff_cold or ss_hot; the dead time
       is 0.11 to 0.55 ns.
   * - 34
     - After synthesis the interlock terms were gone.
     - Flattened, ABC drops them as redundant, since they matter only
       while a code changes.
     - The interlock is its own module with keep_hierarchy, one nor4b cell
       an enable.
   * - 35
     - The logic and flow benches' logs were read as figures and as errors.
     - signoff reads a command bench's stderr as well as its stdout, both
       for ``name = value`` lines and for lines that start with
       ``error:``.
     - The benches log their counts as ``name: value`` and the testbench's
       messages do not start with ``error:``.
   * - 36
     - The model's stage fit was not unique: gm1, 1/R1, C1, Cc, 1/Rz and
       Cnm fitted the input-driven run equally well at any common scale.
     - One transfer function fixes only the ratios.
     - A second AC run injects a known current at midp and midn, which sets
       the scale.
   * - 37
     - The fitted first stage was 9 degrees off in phase at 40 MHz, and the
       two fit runs disagreed.
     - The folding nodes put a pole at 104 to 157 MHz.
     - The model has a fold pole, fitted up to 100 MHz; the fit residual is
       0.2 to 0.5%.
   * - 38
     - In the openloop topology (1 F and 1 kH with the ladder) the model's
       gain rose with frequency above 1 MHz.
     - With ``ngbehavior=hs`` ngspice's default sparse solver solved that
       circuit wrongly; KLU, and the sparse solver without hs mode, agree.
     - The model's AC and transient decks use KLU. The .noise decks keep
       the sparse solver (KLU breaks .noise) and are each checked against
       a KLU AC run within 1%. The transistors' figure is the same with
       either solver.
   * - 39
     - The model's THD at gain 8 was 15 dB better than the transistors'.
     - The output stage's current limit was a guess (gm2 times 0.1 V).
     - It is fitted from the closed loop's transfer of the mid nodes to
       the outputs over 1.2 V differential, now a slow ramp of the source
       (item 48). The model now reads 2 to 7 dB worse than the transistors
       (section 4).
   * - 40
     - At gain 1 the closed-loop THD falls to -47 dB at 1.4 V differential
       peak with the input common mode at 0.1 V (model with the real
       ladder, 10 kHz, tt). The transistors agree within 1.5 dB at ss_hot.
     - The input pins swing about 0.25 V below ground at that amplitude,
       and the off tap switches' junctions begin to conduct.
     - Not fixed. It lies inside the pins' range, so the datasheet gives
       it: -67 dB at 0.2 V of common mode and -105 dB at 0.4 V.

   * - 41
     - Under the planted fault beta_ratio_units, CI's ``signoff run`` saw
       the model bench's transient stop at ff_hot with its timestep too
       small at the 50 ns step edge, so the fault was not caught there,
       though the row failed at ss_cold and ss_hot.
     - Not found. The same deck, with the same header, netlist and fitted
       parameters, ran clean three times afterwards and once under
       valgrind's memcheck, which reported no error.
     - The bench runs a transient that stops this way once more with Gear
       integration and notes the retry on stderr (tests/test_decks.py). In
       the next CI run the same transient stopped again and the retry
       carried it: 21.0 V/us at ff_hot under the fault.

   * - 42
     - THD at gain 1, 100 kHz and 1 V differential output peak with the
       source common mode at 0.1 V read -48.7 dB at ff_hot, -56.7 dB at
       ss_hot and -82.4 dB at tt (thd bench, extracted core), against
       -93.1 dB at ff_hot with ideal switches.
     - The pins swing to -0.39 V, which takes taps t8 and t4 to -0.21 V
       and -0.06 V. Their off tap-side devices (lvt, W 28 um, L 0.15 um)
       then see the gate 0.2 V above the source and conduct 0.7 uA at
       ff, 125 C. The string turns that current into third harmonic.
       Junction current is a few percent of it, so the channel is the
       cause. A longer device did not help (W 4 um at L 2 um read
       -75.6 dB against -78.4 dB at L 1 um), because the gate charge
       of the off device is nonlinear too.
     - The tap-side devices of t8 and t4 are nfet_01v8, W 1 um, L 0.5 um
       (3 nA at -0.2 V, ff, 125 C). Taps t2 and t1 never fall below vss
       and keep the lvt device. The gain-1 THD is now -84.0 dB at
       ff_hot and -84.5 dB at ss_hot, and settling (326 ns at ss_hot),
       peaking (0 dB) and the loop margins at gains 4 and 8 are
       unchanged within 1 ns and 1 degree.

   * - 43
     - With the drawn ladder extracted, the closed loop peaked by 1.71 dB
       at gain 8 and settled in 432 ns at tt and 676 ns at ss_hot
       (closedloop and settling, every other block drawn, routes in).
       With the ladder's schematic the same runs read 0 dB and 267 ns.
     - The strings are interleaved unit by unit, and the extraction
       couples them by 0.42 pF, 0.29 pF of it between the p and n nodes
       at the same place in the string. Those nodes move in opposite
       directions, so each string sees twice the coupling as shunt
       capacitance spread along it, which its segment capacitors do not
       compensate. Wider spacing of the units cut the coupling only to
       0.28 pF.
     - Not fixed. The capacitor retunes of section 2 trade gain-8
       peaking at the fast corners (low MIM against fixed wiring)
       against gain-4 settling at ss_hot. quoin_pga.toml simulates the
       ladder from its schematic, and the drawn ladder's sign-off stands
       in signoff/pending.
   * - 44
     - Once the bias was drawn, its two planted faults were no longer
       caught: iq read 0.7929 mA under bias_resistor_segment, the clean
       value.
     - Both patches changed cells/pga_bias.spice, and the benches now
       simulate the bias's extracted layout.
     - Each patch changes layout/pga_bias.py and the schematic alike and
       rebuilds the layout: 1.156 mA at tt, and model_slew 7.5 and
       10.7 V/us at ss_cold and ss_hot.
   * - 45
     - LVS of the top refused cells/pga.spice once it held the routes'
       capacitors.
     - A drawn cell's schematic may hold no ideal element.
     - layout/routes.py types the top out again as cells/pga_routed.spice
       with the capacitors added, and the benches include that file.
       pga.toml, which lists pga as a drawn cell, drops the deck's copy
       and simulates the extracted top.
   * - 46
     - The decoder's routed GDS failed Magic's licon.8a at 12 places and
       LVS found its enables unconnected.
     - The resizer chose clkdlybuf4s15_1 and buf_16, whose own layouts
       fail that rule, and the flow put the enable labels 60 nm off their
       pins' metal.
     - Both cells are in DONT_USE_CELLS, and flow/label_pins.py moves each
       label onto its pin's metal (build/gds/pga_decoder.gds).

   * - 47
     - With the drawn bias extracted, the offset row's sigma over its 30
       seeds read 3.07 mV at tt against 3 mV (CI run of d59931d).
     - The same run with the bias's schematic reads 2.66 mV, and the two
       sets of samples are uncorrelated (r = 0.12): the extraction holds
       39 devices where the schematic holds 23, so the seeds' draws reach
       the core's devices in another order. The offset's true sigma lies
       near 2.8 mV, within the 30-sample estimate's spread of the limit.
     - The drawn core's input pair grew to 300 um2 a device and its fold
       sinks to 700 um2. With every leaf extracted the offset row reads
       1.91 mV at tt (offset bench, 30 seeds), and quoin_pga.toml
       simulates the bias from its extraction.

   * - 48
     - In CI (commit 6f82ffc), the faults check of quoin_pga.toml failed:
       under beta_ratio_units the model bench's DC sweep at ss_cold
       stopped ("timestep too small" at vsrcp = -0.15 V) and gave no
       value.
     - With K = 2 the bias is starved at ss_cold. Every point of the DC
       sweep needed gmin stepping even in the clean circuit (3.5 min of
       the bench at ss_cold), and here the sweep lost its branch. Longer
       iteration limits on the retry (CI of bffe870) carried the sweep
       through, but it jumped between solutions (mid near 1.57 V from
       vsrcp = 0.1 V), and the fit stopped because the sweep did not
       cover the output span.
     - The transfer is now taken from a 10 us ramp of the source through
       the closed loop at gain 1 (transient, 15 s a corner). At ss_cold
       it gives io2 within 1.1% of the DC sweep in the clean circuit, and
       under the fault model_slew reads 7.5 V/us (model bench, ss_cold,
       bias schematic). The longer iteration limits were taken out of
       the retry again.

   * - 49
     - After the input pair and the fold sinks grew for offset, the output
       common mode read 37.8 mV off mid-supply at tt against 20 mV
       (function bench, every leaf extracted; 35.9 mV with every leaf
       from its schematic).
     - The fold sinks went from L 4 to 5 um at the same W/L, but their
       mirror reference stayed at L 4 um, so they ran about 3% off, and
       the cm1 steering sources went to L 3 um while the cm1 diode stayed
       at L 2 um. CMFB2 had to steer the difference and ran out of range.
       With the sinks' old length alone the error read 3.3 mV.
     - Every isrc1 mirror device (reference, vcp leg, CMFB1 tails) takes
       L 5 um and both cm1 diodes L 3 um, each at its old W/L: 0.96 mV at
       tt on the schematic, 6.2 mV at ss_hot and 11.6 mV at ss_cold with
       the drawn core extracted. The p mirror row of the drawn core moves
       the vcp diode to its second row to keep the core's width, since a
       wider core moved the vmid bypass units onto a sense-bridge wire
       (DRC met3.2 and LVS senn shorted to vcms).

   * - 50
     - Once the schematics held the power-down devices, LVS of the drawn
       core failed: pwdn and pwdnb had no label, and the layout lacked
       the clamps of pga_input and pga_output and the divider's two
       switches.
     - The schematics and the core's ports changed before the layout.
       Once the divider's outer ends moved from vdd and vss to rtop and
       rbot, the resistors' strip band held no supply track, and the
       script stopped at the vmid bypass straps, which had added their
       height to a supply column's list that the band had started.
     - The n clamps and the bottom switch (XMZ6, 4 fingers of W 4 um)
       sit at the two ends of n_bias's first row, and the p clamps and
       the top switch (XMZ5, 4 fingers of W 16 um) at the ends of the
       loads' second row. Every other device keeps its order, and those
       two rows move by 0.07 and 0.29 um. DRC is clean and LVS matches
       85 devices and 18 ports. The core stays 106.55 um wide, as no row
       passes p_bias's, and grows from 366.8 to 372.0 um in height: the
       loads' row takes the switch's 16 um and the two rows' bands five
       more tracks, while the strip band trades its two wide supply
       tracks for rtop and rbot. Every existing port keeps its x, and
       the supply columns now end 36.3 um below the core's top edge
       (25.4 and 26.9 um before). With the core and ladder extracted and
       the bias and decoder from their schematics, the openloop bench
       reads 40.1 MHz at tt, and the powerdown bench 5.2 nA from vdd and
       a 1.10 us wake-up at tt.

   * - 51
     - Once the bias's power-down devices were drawn, the planted fault
       beta_ratio_units no longer applied: its hunk in layout/pga_bias.py
       was refused.
     - The kick device's line of the floorplan, part of the hunk's
       context, now also holds the clamp of ngate, and the clamp of the
       start-up node follows it.
     - The patch is written again against the new floorplan. The faulted
       bias matches its faulted schematic (LVS, 25 devices and 8 ports).

   * - 52
     - With the drawn bias extracted, the idd_pd row was not measured at
       tt: 0.0047 uA against at most 20 uA seemed to lack its unit's
       prefix.
     - The bench prints the current in uA, and at 27 C only leakage flows
       in power-down, a few nA.
     - The powerdown bench lists idd_pd_ua in as_printed, and the row
       then reads 0.0047 uA at tt.

   * - 53
     - With the core and the bias both drawn and extracted, the wake-up
       took 1.47 us at tt, 1.85 us at ss_hot and 1.84 us at ss_cold
       against 2 us, where the bias's schematic gave 1.10 and 1.35 us at
       tt and ss_hot.
     - The start-up node carried the sense device's drain-side dummy,
       whose terminals are all on that node, so its 40 um2 of gate hung
       there, and 31.5 fF of wiring, 7.9 fF of it to the pwdn column
       beside it. At ss_hot the weak pull-up lifted the node at about
       2 V/us, against 7 V/us with the bias's schematic.
     - The sense device has no dummies, and the start-up node's column
       stands over its drain, away from pwdn (13.5 fF of wiring). The
       wake-up then takes 1.21 us at tt, 1.49 us at ss_hot and 1.21 us at
       ss_cold. The bias shrinks to 68.7 by 101.2 um.

   * - 54
     - The planted fault pullup_switch_polarity (the start-up's switch
       XMZ1 on pwdnb) was not caught by the wake row: 1.10 us at tt and
       1.15 us at ss_cold, against 1.21 us without it.
     - The switch that the fault closes in power-down charges the
       pull-up, and when it opens at wake-up that charge lifts the
       start-up node faster than the pull-up itself does.
     - The fault stays aimed at the wake row and stands in
       signoff/pending as a miss. With the pull-up open while running,
       the bias leaves its zero-current state 21.1 us after a supply ramp
       at tt against 20 us (1.15 us without the fault), but at ss_cold
       the start-up stays on after the 1 ms ramp, which gives no value,
       so the startup row cannot take it either. The start-up node's own
       clamp of the wrong polarity (kick_clamp_polarity) is caught: in
       power-down it leaves the node floating, the kick conducts against
       the p gates' clamp, and 236 uA flows from vdd at tt (wake-up
       0.91 us).

   * - 55
     - In power-down the mid-supply divider's top switch (XMZ5) leaked
       4 uA from vdd at ff_hot with L 0.15 um.
     - A PMOS of W 64 um at the kit's shortest length leaks microamperes
       off at the fast hot corner, more than the other paths together.
     - L 0.25 um at the same W, so that the on drop, and with it the
       shift of vmid, stays small. The powerdown bench on the schematic
       then gives 5.17 uA from vdd at ff_hot, set by the output loads.

   * - 56
     - The start-up pull-up's series switch (XMZ1 in pga_bias) leaked
       16 nA at the hot corners with L 0.15 um.
     - The same short-channel leakage, in series with an always-on
       pull-up that the switch alone holds off.
     - L 0.5 um, as the gate clamps beside it. Its on resistance is far
       below the pull-up's L 20 um pair.

   * - 57
     - The power-down current read at one time point 100 us after pd
       rose moved by tenths of a microampere from run to run of the
       schematic.
     - A single point carries the solver's charge error on the large
       gates (the 576 um loads and the output drivers).
     - The bench takes each current as its mean over the 5 us before the
       read.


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
   * - settling (R11)
     - 1
     - ladder MIMs for the flattest closed-loop magnitude (1.758, 2.101,
       1.543, 1.383, 0.431 pF from the pin)
     - 437.2 ns at ss_hot, 386.7 ns at ss_cold (schematic)
   * - settling (R11)
     - 2
     - MIMs fitted for settling at every gain in the nodal model (1.539,
       1.809, 1.620, 1.536, 0.496 pF)
     - 427.4 ns at ss_hot, a 0.1% tail over 70 ns (schematic)
   * - settling (R11)
     - 3
     - line search from try 2 away from try 1, C (C2 / C1)^a, a = 0.15
     - 304.1 ns at ss_hot on the schematic, but 422.1 ns on the extracted
       core, where the top step overshot the band by 0.02%
   * - settling (R11)
     - 4
     - a = 0.25 on the extracted core (1.489, 1.743, 1.640, 1.577,
       0.514 pF); a = 0.3 and 0.4 gave 318.6 and 344.8 ns
     - 306.7 ns at ss_hot, 309.6 ns with Cc at 10 units; met
   * - vocm (crossing)
     - 1
     - error tail 25 to 50 uA, steered share of the top current doubled,
       fixed top source halved
     - 16.3 mV at ss, 1.62 V, 125 C, R and C low; 8.3 mV at ff, 1.98 V,
       -40 C, R and C high (schematic)
   * - vocm (crossing)
     - 2
     - as try 1 with the error pair at W = 48 um
     - 7.3 mV worst, but the CM margin fell to 46.0 degrees at ff_hot
       (schematic)
   * - vocm (crossing)
     - 3
     - folding nodes raised (XMNCB at W = 1.2 and 0.9 um)
     - every crossing moved up: 34.3 and 40.8 mV at the ss crossing
   * - vocm (crossing)
     - 4
     - error pair alone at W = 32 um
     - 15.9 mV worst, CM margin 52.3 degrees at ff_hot (extracted)
   * - vocm (crossing)
     - 5
     - try 4 with two bridge units a side and the vmid bypass units
     - 15.9 mV worst over the crossings (section 3), 63.8 degrees at ff_hot
       (extracted); met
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

   * - nmc_bandwidth (stretch)
     - 1
     - Cnm of 0.5 unit a side, Cc retuned to both margins of the design
       (make nmc, tt)
     - 38.2 MHz against 36.6 MHz without the pair: 1.04
   * - nmc_bandwidth (stretch)
     - 2
     - Cnm of 1 unit a side, the design (nmc bench, every corner)
     - 1.076 to 1.096, best at ff_cold
   * - nmc_bandwidth (stretch)
     - 3
     - Cnm of 1.5, 2 and 3 units a side, Cc retuned (make nmc, tt)
     - 37.9, 36.5 and 33.5 MHz: 1.04, 1.00 and 0.92
   * - pga_ladder_extracted
     - 1
     - Last segment's capacitor from 0.514 to 0.92 pF (copies of the
       extracted closedloop and settling decks at each corner)
     - peaking 0.03 dB at tt, 0.29 dB at ff_hot (gain 8); settling
       344 ns at tt, 392 ns at ss_hot, at most 354 ns elsewhere; 0.94 pF
       gave 505 ns at ss_hot, 0.96 pF 0.14 dB at ff_hot
   * - pga_ladder_extracted
     - 2
     - Last segment split in two halves, 1.84 pF across each
     - peaking 0 dB at four corners, 0.16 dB at ff_cold; settling 395 ns
       at tt, 377 ns at ss_hot
   * - pga_ladder_extracted
     - 3
     - Every ladder capacitor doubled, the last one stepped from 0.9 to
       1.84 pF
     - peaking 0 dB at 1.84 pF, settling 773 ns or more at ss_hot at
       every step
   * - pga_ladder_extracted
     - 4
     - Strings in alternate runs of 1, 2, 4 and 8 units, a vss shield
       track between the jumpers inside a run and those between runs
       (extraction alone); a vss dummy unit between runs as well
     - p to n coupling 0.385, 0.249, 0.146 and 0.097 pF; with the dummy
       0.088 pF at runs of 4 and 0.062 pF at runs of 8, but the array
       wider and 0.05 to 0.1 pF more to vss on each string
   * - pga_ladder_extracted
     - 5
     - Runs of 8 with the shield track, capacitors unchanged
     - peaking 0.363 dB at tt, 0.749 dB at ff_hot, 0.557 dB at ff_cold
       (gain 8); settling 309 ns at tt, 459 ns at ss_hot, where every
       step overshot by up to 5% with a 70 ns tail
   * - pga_ladder_extracted
     - 6
     - Runs of 8, last segment's capacitor 0.6, 0.7 and 0.8 pF
     - at 0.7 pF peaking at most 0.054 dB (ff_hot), settling 346 ns at
       tt and 492 ns at ss_hot (0.3% overshoot tail on the top step);
       at 0.6 and 0.8 pF 509 and 540 ns at ss_hot, the latter creeping
       into the band from below
   * - pga_ladder_extracted
     - 7
     - Runs of 8, last segment split in two halves of 1.03 pF
     - peaking 0.807 dB at ff_hot and 0.415 dB at tt, worse than one
       segment; not kept
   * - pga_ladder_extracted
     - 8
     - Runs of 8 with the drawn core's 300 um2 input pair and its mirror
       lengths matched (item 49); last segment's capacitor 0.72 to
       0.80 pF on copies of the extracted settling deck at ss_hot, steps
       to 1.3 V and through zero, then 0.750 pF drawn, extracted and
       run at every corner
     - at 0.740 pF the step to 1.3 V overshot the band up to 421 ns;
       0.745, 0.750 and 0.755 pF gave 295/337, 307/363 and 322/391 ns
       (step to 1.3 V / step through zero), 0.76 pF 336/411 ns. At
       0.750 pF drawn: settling at most 362.8 ns (ss_hot), 195.2 ns at
       tt; peaking at most 0.03 dB (ff_hot, gain 8). Met; the row left
       pending
   * - thd_g8
     - 1
     - Output NMOS W 40 to 80 um (schematic core, ss_hot)
     - -76.4 dB against -73.1 dB
   * - thd_g8
     - 2
     - Output NMOS W 160 um (schematic core, ss_hot)
     - -77.8 dB
   * - thd_g8
     - 3
     - PMOS loads and their reference doubled at the same current, with
       NMOS W 80 um (schematic core, ss_hot); more load current alone
       read -72.2 dB
     - -77.0 dB

The stretch row nmc_bandwidth stays unmet. The reference without the pair
must keep the design's common-mode margin, and in common mode Cnm adds to
Cc, so without it Cc stays near 10 units and the bandwidth gains only 8 to
10%. Held to the differential margin alone, the reference would need only
8.2 units and reach 43.7 MHz at tt, faster than the design, because the
grounded 2 Cnm at midp and at each output lowers the second pole. In this
core the pair buys common-mode margin rather than differential bandwidth,
and no size of Cnm brings the ratio near 1.3 (make nmc, extracted core).

The drawn ladder stays out of quoin_pga.toml's simulations. The coupling
between its interleaved strings is fixed wiring, while the ladder
capacitors move with the MIM corner, so the balance that settles a
gain-4 step at ss_hot (MIM high) leaves gain 8 peaking at ff_hot and
ff_cold (MIM low), and settling within 400 ns holds over only about 2% of
the last capacitor. The fix is in the drawing: the p and n series
connections must not run beside each other, or a vss shield must take
the coupling, before the ladder is retuned.

The row thd_g8 stays unmet at the corners at 1.62 V (thd bench,
extracted core: -73.0 dB at ss_hot, -75.8 dB at ss_cold and -75.1 dB at
ff_hot; -83.8 dB at tt and -91.5 dB at ff_cold). The distortion is the
class-A output stage's own: at 1 V differential peak and 1.62 V each
output comes within 0.31 V of a rail, where the output NMOS carries
330 uA against 170 uA on the other side, its gm changes by 37% and both
output devices' conductances rise several times. The loop gain at 100 kHz
at gain 8 is near 30 at ss_hot, so the closed loop keeps about -73 dB.
Wider devices buy at most 5 dB. Reaching -80 dB needs about 2.5 times the
loop gain at 100 kHz or a class-AB output stage, which is a redesign of
the drawn core.

The ladder plays no part in it. With its 454 poly units replaced by ideal
1 kOhm resistors the thd bench at ss_hot (extracted core) reads -73.3 dB
at gain 8, against -73.0 dB with the poly. The distortion is odd-order
(third harmonic -73.6 dB, fifth -84.4 dB, even harmonics below -136 dB),
the compression of both sides alike. The three attempts are recorded in
section 2 and the row stands open in signoff/pending with its best
figure. A row may carry out_of_reach only from the owner of the locked
limits, so the release bars stay closed while it is open.

3 Crossings run
===============

The locked corners pair slow devices with high R and C and fast devices
with low R and C. The table below runs each block's shortest bench once at
the crossings that the ranges allow: fast devices with R and C high at
1.98 V, -40 C and at 1.62 V, 125 C; slow devices with R and C low at
1.62 V, -40 C and 125 C; sf and fs with R and C typical at 1.98 V, -40 C
and 1.62 V, 125 C. It was run outside CI, with
``signoff sim CONFIG BENCH --corner X --samples 0`` on a copy of
signoff/quoin_pga.toml that adds these eight corners and the block benches
of benches/blocks (the configuration holds the five locked corners only).
The core is the extracted one of the design as committed with this table;
the bias and decoder rows come from the same blocks before the core's last
change, which does not reach them. The rows name the figure and its limit.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9 9

   * - Figure
     - ff hiRC -40
     - ff hiRC 125
     - ss loRC -40
     - ss loRC 125
     - sf -40
     - sf 125
     - fs -40
     - fs 125
   * - bias: isrc1 (uA)
     - 7.44
     - 9.75
     - 10.03
     - 14.56
     - 8.60
     - 11.42
     - 8.80
     - 11.89
   * - bias: isnk1 (uA)
     - 7.59
     - 9.82
     - 9.84
     - 14.52
     - 8.72
     - 11.44
     - 8.93
     - 11.93
   * - decoder: check errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - decoder: worst settle (ns)
     - 1.01
     - 1.13
     - 1.98
     - 1.51
     - 1.30
     - 1.43
     - 0.96
     - 1.14
   * - ladder: worst gain error (%)
     - 0.43
     - 0.79
     - 0.80
     - 0.47
     - 0.09
     - 0.29
     - 0.09
     - 0.20
   * - dc_gain (dB, >= 70)
     - 86.8
     - 80.9
     - 86.7
     - 82.4
     - 87.4
     - 82.7
     - 88.6
     - 79.0
   * - ugb (MHz, >= 25)
     - 31.4
     - 29.0
     - 47.8
     - 51.6
     - 39.9
     - 37.3
     - 40.7
     - 38.9
   * - pm_diff (deg, >= 55)
     - 81.4
     - 79.8
     - 75.4
     - 74.8
     - 78.7
     - 77.2
     - 79.5
     - 77.9
   * - pm_gains (deg, >= 45)
     - 82.6
     - 81.1
     - 77.2
     - 76.7
     - 80.4
     - 78.9
     - 80.8
     - 79.2
   * - pm_cm (deg, >= 50)
     - 71.0
     - 70.2
     - 66.1
     - 64.5
     - 69.4
     - 68.1
     - 67.4
     - 66.9
   * - cnet (fF, >= 0)
     - 561
     - 664
     - 807
     - 829
     - 674
     - 755
     - 627
     - 718
   * - settling (ns, <= 400)
     - 331
     - 336
     - 206
     - 268
     - 240
     - 237
     - 228
     - 351
   * - closed-loop peaking (dB, <= 0.1)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - function (%, <= 1)
     - 0.25
     - 0.50
     - 0.90
     - 0.63
     - 0.22
     - 0.44
     - 0.21
     - 0.07
   * - vocm (mV, <= 20)
     - 15.0
     - 12.1
     - 15.9
     - 15.6
     - 1.4
     - 4.7
     - 10.5
     - 4.2
   * - gain 8, positive half-wave (7.92 to 8.08)
     - 8.020
     - 8.040
     - 7.929
     - 7.951
     - 7.984
     - 8.008
     - 7.984
     - 7.998
   * - startup (us, <= 20)
     - 0.73
     - 1.22
     - 0.83
     - 1.03
     - 0.74
     - 1.08
     - 0.89
     - 1.18
   * - swing_high (mV, <= 150)
     - 51.1
     - 43.5
     - 37.8
     - 33.0
     - 45.7
     - 38.1
     - 44.5
     - 38.7
   * - swing_low (mV, <= 150)
     - 12.3
     - 30.6
     - 17.1
     - 45.1
     - 13.3
     - 34.0
     - 15.2
     - 39.3

Every figure meets its limit. The thinnest are gain 8 from the EMF, 7.929
at ss, 1.62 V, -40 C with R and C low (limit 7.92), and the gain error,
0.90% at the same crossing (limit 1%): the 1 kOhm source, which does not
move with res_high_po, is the larger share of the input resistance when
the string is low. Before the fix of item 31 the output common mode read
20.6 mV at ss, 1.62 V, 125 C, R and C low.

4 Time of the CI run
====================

With every leaf extracted, ``bash .ci/run`` on a clean clone of commit
f30ce10 took 52 minutes, against about 30 before the ladder and the bias
were drawn, and on a clean clone of commit ddbb128, with power-down and
gain changes, about 90 minutes. In the second run the build, the flow,
the tests, ``signoff/pga.toml`` and ``signoff/pga_core.toml`` took about
10 minutes and the rows of ``signoff/quoin_pga.toml`` 63 minutes, and its
six faults the rest. On a clean clone of commit 2bc44bd, which adds the
settling of the extracted top to ``signoff/pga.toml``, it took 100
minutes: 8 up to the end of ``signoff/pga.toml`` (6 of them its four
settling runs, side by side), 62 for the rows of ``signoff/quoin_pga.toml``
and 29 for its six faults, with no other simulation on the machine. The
table below gives the benches that take most of the rows' time in the
run of ddbb128, read from its run folders (summed over corners and
samples, in minutes). The runs of f30ce10 and ddbb128 shared the machine
with other simulations, which stretched every figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Sum (min)
     - Longest run (min)
   * - gainchange
     - 5
     - 82.4
     - 16.9
   * - startup
     - 5
     - 52.6
     - 15.1
   * - stability
     - 95
     - 29.5
     - 0.4
   * - offset
     - 30
     - 22.8
     - 1.1
   * - settling
     - 5
     - 22.4
     - 4.7
   * - powerdown
     - 5
     - 18.9
     - 4.3

The longest single runs, gainchange and startup at one corner, set the
floor of the rows' time: gainchange runs its twelve changes in one deck
at each corner. The only deck run in two configurations is the function
bench, which ``signoff/pga.toml`` runs on the extracted top at three
corners for its own row. No corner, sample or row was cut, so the run
stays well above 30 minutes.

On a clean clone of commit f755b96, on a slower machine (8 cores,
nothing else running), ``bash .ci/run`` exited 0 after 178 minutes, over
the 120 that CI is allowed: 14 up to the rows of
``signoff/quoin_pga.toml``, 112 for the rows and 50 for the faults. Five
runs of gainchange and five of nmc reached the bench's 30-minute limit.
They gave no value (gainchange at tt had finished 9 of its 12 changes,
and nmc 5 of the 8 steps of its Cc search), so the pending row
gainchange read as an error and the stretch row nmc_bandwidth as not
measured. The other verdicts and figures were those of the run of
2bc44bd (top_settling 387.8 ns, 35 of 37 rows, 5 of 6 faults). The sums
below are read from that run's folders, in minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Sum over runs (min)
     - Longest run (min)
   * - gainchange
     - 144.5 (cut at 30 a run)
     - 29.6
   * - nmc
     - 141.8 (cut at 30 a run)
     - 29.2
   * - startup
     - 101.4
     - 26.7
   * - model
     - 61.1
     - 15.4
   * - stability
     - 61.0
     - 1.0
   * - powerdown
     - 59.8
     - 13.5

The faults run one worker each, side by side: pullup_switch_polarity
(powerdown at five corners) took 49.7 minutes and beta_ratio_units (model
at five corners) 44.9.

Four changes follow from it. The gainchange record ends 1.3 us after the
change instead of 2.8 us, with the same 0.5 ns steps: at tt the twelve
changes read within 6 ns of the 3 us record (464.7 ns worst against
461.0), in 16 minutes on the slower machine shared with three other
runs, and at ss_hot up to 10 ns shorter, since the final value is read
earlier on the ladder's slow tail (608.0 ns worst against 609.3). Steps
of 1 ns moved single changes by 23 ns and were not taken. The model
bench's transistor and model steps take steps of at most 1 ns instead of
0.5 ns: every figure at tt and ss_cold is the same but the slew rate,
0.001% apart, and the bench at tt took 6.4 minutes against 7.9 beside
it. The powerdown record keeps its 100 us in power-down with steps of at
most 50 ns instead of 10 ns: 2,531 points instead of 11,267 at tt,
wake-up 1.2075 us against 1.2094 us and the currents within 0.1%. The
rows of gainchange and powerdown stand first among the project's rows in
``signoff/quoin_pga.toml``, since signoff started the runs of that CI
run in the order of the rows. Left as they are, and still long on the
slower machine: the nmc search, which runs the stability bench and the
whole loops bench (22 AC sweeps, each with its own operating point by
gmin stepping) at up to 9 values of Cc; the startup bench's DC sweep of
the supply in 10 mV steps (17.5 of its 21 minutes at tt in that run,
most of its 181 points by gmin stepping), whose path from the zero state
is the check; and the model bench, whose transistor step took 5 minutes
at tt in that run and whose calibration runs of the model (up to four AC
and step runs in the openloop topology) took 4.4.

Four more changes follow, each checked by ``signoff sim`` at tt against
the figures before it, on this slower machine while other runs shared it.
All three configurations select KLU in ``[spice] options`` in place of
Sparse 1.3. It gave the same figures, stability, startup and decoder to
every printed digit and the worst gain change 464.65 ns against
464.66 ns, in 0.57 to 0.6 of the time: the stability bench with its 30
samples in 157 s against 276 s (wall time of ``signoff sim`` on eight
workers), startup in 648 s against 1,085 s and decoder in 395 s against
695 s. The ``.noise`` decks of the model bench
and the sweeps choose Sparse after the corner's header, since KLU breaks
``.noise``. The startup bench's DC sweep took 8.5 of its 10.8 minutes
with KLU; 155 of its 181 points fall back to gmin stepping, and with 200
iterations a point instead of 50 the sweep took 9.8 minutes, with the
same currents. The nmc bench reads the common-mode margin from the loops
deck with its differential probes left out (16 AC runs instead of 22),
and bisects the reference's Cc in five steps between the design's Cc and
1.3 times it, within 0.82% of the edge against 0.91% for seven steps
between 0.5 and 1.6 times it. At tt it read a ratio of 1.10859 with a
reference Cc of 10.50 units and the loops bench's common-mode margin of
59.2993 deg, in 833 s. The decoder bench takes steps of at most 20 ps
instead of 10 ps: its dead times and edges moved by under 2 ps at tt and
0.4 ps at ss_cold, in half the time. The model bench stops correcting
the model's slew and limits once a pass leaves its step within 0.1% and
1 mV of the pass before, and no longer repeats the run that ended the
corrections. The fitted model's lower limit stays 20 mV above the
transistors' at tt whatever vfoot is, so two of its four passes and the
repeated run changed nothing but vfoot: three model runs instead of
five, 291 s against 396 s at tt, with every printed figure the same
(the model's lower limit 0.040737 V against 0.040762 V).

On a clean clone of commit 205edc7, on the same slower machine with
nothing else running, ``bash .ci/run`` exited 0 after 93 minutes: 11.5 up
to the rows of ``signoff/quoin_pga.toml`` (``signoff/pga.toml``'s spec
took 303 s against 460 s), 59 for the rows and 25 for the faults. The
verdicts were those of the run of f755b96. Every figure of the rows of
the three configurations was within 0.1% of that run's, but for the
powerdown bench's (wake-up and currents within 0.34%, from its coarser
steps), and gainchange (607.9 ns at ss_hot) and nmc_bandwidth (1.102 to
1.115) now had a value at every corner. The sums below are read from
that run's folders, in minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Sum over runs (min)
     - Longest run (min)
   * - nmc
     - 87.7
     - 18.2
   * - gainchange
     - 84.2
     - 17.8
   * - startup
     - 61.2
     - 15.2
   * - stability
     - 39.3
     - 0.5
   * - model
     - 34.2
     - 8.1
   * - settling
     - 33.1
     - 7.2

The faults still run one worker each: beta_ratio_units (model at five
corners) took 25 minutes and pullup_switch_polarity (powerdown at five
corners) 9.4.

The row model_slew then reads its figure from the slew bench
(``benches/slew.sp``), which runs the model bench's transistor step alone
in the same topology with the same sources; ``tests/test_post.py`` holds
the deck's step to the model bench's. It reads 28.5844 V/us at tt, as the
model bench does, in 178 s of ``signoff sim``, and under the planted
fault beta_ratio_units 7.4722 V/us at ss_cold, as the model bench read
under it, in 162 s. The fault now simulates that step at five corners in
place of the whole model bench, whose five corners took the faults' 25
minutes in the run of 205edc7.

On a clean clone of commit c0e39dd, on the same machine with nothing
else running, ``bash .ci/run`` exited 0 after 77 minutes: 11 up to the
rows of ``signoff/quoin_pga.toml``, 56 for the rows, with the slew bench
among them, and 9.4 for the faults, whose longest were
pullup_switch_polarity (556 s) and beta_ratio_units (545 s). Its 563
figures of the rows of the three configurations equal those of the run
of 205edc7 to every printed digit.
