.. ---------------------------------------------------------------------------
.. datasheet.rst     quoin-pga datasheet
.. ---------------------------------------------------------------------------

==========================================================
quoin-pga: programmable-gain amplifier and ADC driver
==========================================================

1 Description
=============

quoin-pga is a fully differential programmable-gain amplifier and
differential ADC driver for a microcontroller on SKY130 (sky130A). It takes
a ground-referenced differential signal with a common mode of 0 to 0.2 V,
such as the voltage across a low-side current shunt, from a source of
1 kOhm per leg, and drives 2 pF in parallel with 10 kOhm on each output
with the output common mode at mid-supply. Two static pins select a gain of
1, 2, 4 or 8, defined from the source EMF. It runs from 1.62 to 1.98 V
between -40 and 125 C and draws 0.79 mA at 1.8 V and 27 C. Its open-loop
unity-gain frequency with 2 pF per output is 40.1 MHz at tt and at least
27.7 MHz over the corners (section 4). A pin pd powers it down to leakage
(5 nA at tt), and it wakes within 2 us at every corner (section 7).

The amplifier is a two-stage Miller design. A pfet_01v8_lvt input pair
folds into an NMOS-cascode first stage, and a class-A common-source pair
drives the outputs. Each first-stage output has a Miller capacitor with a
nulling resistor to the output that it drives, and a cross-coupled
negative-Miller capacitor (Cnm) to the other output. In the differential
loop Cnm subtracts from the Miller capacitance, and in the common-mode
loops it adds to it. Two res_high_po strings, 224 kOhm each with a tuned
MIM ladder across their segments, close the loop in an inverting
configuration, and nfet switches at the summing nodes pick the tap. A beta-multiplier with a DC start-up biases the core.

The block diagram below shows one side of the signal path. The other side
is its mirror image.

.. code-block:: text

    source -1k- inp --+ 224 kOhm res_high_po string, tuned MIM ladder   +-- outn
                      |  taps  t8   t4   t2   t1  (2 series nfet switches each)
                      +---------------------------> ampp (summing node)

    gain1 gain0 --> pga_decoder --> en1 en2 en4 en8 --> tap switches
    pd ----------/              \--> pwdn pwdnb --> pga_bias, pga_core (power-down)

               +------------------------- pga_core ---------------------------+
    ampp ampn->| pga_input: lvt pair, folded cascode, CMFB1 keeper -> midp midn |
               | pga_output: CS pair, PMOS loads, CMFB2 ---------------------> |-> outp outn
               | pga_comp: Cc + Rz a side, cross-coupled Cnm pair             |
               +--------------------------------------------------------------+
    pga_bias (beta multiplier, DC start-up) -> isrc1 isrc2 isnk1 isnk2

2 Pins
======

The top level is the subcircuit ``pga`` in ``cells/pga.spice``. Its pins are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Type
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - analog input
     - signal pins, each behind the 1 kOhm source, -0.3 to 0.9 V
   * - outp, outn
     - analog output
     - outp - outn = G (EMF_p - EMF_n), common mode vdd / 2
   * - gain1, gain0
     - digital input
     - static gain code: 00, 01, 10 and 11 select gains 1, 2, 4 and 8
   * - pd
     - digital input
     - power-down, active high, a 1.8 V logic level like gain1 and gain0
       (section 7)

The gain is the string ratio Rf / (Rin + 1 kOhm), so it holds from the
source EMF behind exactly 1 kOhm. The input resistance at each pin, to the
virtual ground of the summing node, is given for each gain in the table
below.

.. list-table::
   :header-rows: 1

   * - Gain code (gain1 gain0)
     - 00
     - 01
     - 10
     - 11
   * - Gain from the EMF
     - 1
     - 2
     - 4
     - 8
   * - Input resistance at the pin (kOhm)
     - 111.5
     - 74
     - 44
     - 24
   * - Enable asserted
     - en1
     - en2
     - en4
     - en8

3 Operating conditions
======================

The table below gives the conditions under which every row of section 4
holds.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdd (V)
     - 1.62
     - 1.8
     - 1.98
   * - Temperature (C)
     - -40
     - 27
     - 125
   * - Input common mode at the source (V)
     - 0
     -
     - 0.2
   * - Input pin voltage (V)
     - -0.3
     -
     - 0.9
   * - Source resistance per leg (kOhm)
     -
     - 1
     -
   * - Load per output, to vdd / 2
     -
     - 2 pF in parallel with 10 kOhm
     -

The five corners of the sign-off pair the process with the supply,
temperature and passives as follows: tt at 1.8 V and 27 C; ss with R and
C high at 1.62 V and 125 C (ss_hot) and at 1.62 V and -40 C (ss_cold); ff
with R and C low at 1.98 V and -40 C (ff_cold) and at 1.62 V and 125 C
(ff_hot).

4 Electrical characteristics
============================

The table below gives every row of the sign-off with its limit, its worst
value over the five corners and where that falls, and its value at tt. It
is typed out by ``quoin/rows.py`` (``make rows``) from the values that
``signoff run`` left in ``build/signoff/*/spec/values.csv``, in the run
named at the head of ``doc/datasheet_rows.rst``. The basis column says
what was simulated: ``extracted`` is the transistor circuit with the drawn
core, ladder, bias and decoder from their extracted netlists (capacitance
only) and each route between the blocks as one capacitor to ground, read
from the extracted top (section 12). The rows top_gain_err and
top_settling simulate the whole extracted top instead, with every wire's
coupling to the nets inside the leaves. The row model_slew is the
transistors' slew rate to which the model is fitted, from the slew bench,
which runs the model bench's transistor step alone. ``model`` is the model
bench of section 9 (model_ugb compares the model with the same transistor
circuit), ``RTL`` is the decoder's Icarus bench and ``routed`` is the
decoder's routed layout.
Rows with samples take 30 fixed mismatch seeds at tt (and at ss_cold and
ff_cold where the row's name says cold). Stretch rows are printed and gate
nothing.

.. include:: datasheet_rows.rst

The closed-loop response from the EMF is given in the table below: its
-3 dB bandwidth, its loss at 1 MHz (in-band droop) and its peaking at each
gain, from the closedloop bench in the run of
``signoff run signoff/quoin_pga.toml`` in .ci/run on a clean clone of
commit 2bc44bd, every leaf extracted. The response does not peak, but on
the drawn ladder's extraction gain 1 rolls off early (3.12 MHz at tt and
2.34 MHz at ss_hot). The likely cause, not yet confirmed by a run, is a
pole near 2 MHz in the input path through the strings, where the
extracted bottom-plate and wiring capacitance of the segment nodes is no
longer matched by the segment capacitors. The same time constant (66 to
94 ns) shows in the slow tail of a gain change. No row holds the
closed-loop bandwidth.

.. list-table::
   :header-rows: 1

   * - Gain, figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - 1, -3 dB (MHz)
     - 3.12
     - 2.34
     - 2.49
     - 4.21
     - 3.99
   * - 2, -3 dB (MHz)
     - 4.23
     - 3.08
     - 3.19
     - 5.86
     - 5.60
   * - 4, -3 dB (MHz)
     - 4.50
     - 3.31
     - 3.22
     - 6.21
     - 6.23
   * - 8, -3 dB (MHz)
     - 3.90
     - 2.83
     - 2.69
     - 5.40
     - 5.33
   * - 1, loss at 1 MHz (dB)
     - 0.58
     - 0.95
     - 0.84
     - 0.33
     - 0.37
   * - 2, loss at 1 MHz (dB)
     - 0.33
     - 0.58
     - 0.52
     - 0.17
     - 0.18
   * - 4, loss at 1 MHz (dB)
     - 0.17
     - 0.36
     - 0.35
     - 0.06
     - 0.04
   * - 8, loss at 1 MHz (dB)
     - 0.11
     - 0.32
     - 0.38
     - 0.01
     - -0.03
   * - every gain, peaking (dB)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.04


5 Noise and distortion
======================

Noise and distortion are swept on the model of section 9, fitted at each
of the five corners, in the closed loop with the rated load and 1 kOhm
sources (``make sweeps``, which runs ``make thd`` and ``make noise`` on
one fit a corner). The fits and the closed loops used the drawn core, bias
and decoder from their extracted netlists and the ladder from its
schematic. The model's input noise comes from a .noise run of the
transistor core at the same corner; its flicker noise falls as 1/f^0.85.
The source and load resistors are noiseless in these runs, and the
ladder's poly resistors make their own noise. The table below gives the
integrated noise from 10 Hz to 10 MHz at the output, at tt and at the
worst corner, which is ff_hot at every gain.

.. list-table::
   :header-rows: 1

   * - Gain
     - 1
     - 2
     - 4
     - 8
   * - Output noise, tt (uV rms)
     - 217
     - 297
     - 421
     - 574
   * - Output noise, ff_hot (uV rms)
     - 257
     - 355
     - 523
     - 717
   * - Referred to the EMF, tt (uV rms)
     - 217
     - 148
     - 105
     - 72
   * - Referred to the EMF, ff_hot (uV rms)
     - 258
     - 178
     - 131
     - 90

THD is taken over harmonics 2 to 10 with the input common mode at 0.1 V.
The table below gives it at 1 V differential output peak at tt and at the
worst corner of each point (``doc/results/thd_worst.csv``); every corner's
figure is in ``doc/results/thd.csv``.

.. list-table::
   :header-rows: 1

   * - Gain
     - 10 kHz, tt
     - 10 kHz, worst
     - 100 kHz, tt
     - 100 kHz, worst
     - 1 MHz, tt
     - 1 MHz, worst
   * - 1
     - -112.4
     - -85.7 (ff_hot)
     - -95.8
     - -84.2 (ff_hot)
     - -77.2
     - -61.2 (ss_cold)
   * - 2
     - -111.3
     - -99.9 (ff_hot)
     - -93.2
     - -84.2 (ss_hot)
     - -74.1
     - -58.7 (ss_cold)
   * - 4
     - -107.1
     - -96.3 (ff_hot)
     - -89.0
     - -80.1 (ss_hot)
     - -71.3
     - -56.6 (ss_cold)
   * - 8
     - -102.1
     - -91.5 (ff_hot)
     - -84.1
     - -75.0 (ss_hot)
     - -68.2
     - -54.6 (ss_cold)

The model was compared with a transient of the whole transistor circuit at
the same amplitude, each fitted and run at the same corner, as the table
below gives. The model reads 2 to 7 dB worse than the transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - Frequency
     - Output peak (V differential)
     - THD, model (dB)
     - THD, transistors (dB)
   * - tt
     - 1
     - 1 MHz
     - 1
     - -77.2
     - -84.5
   * - tt
     - 8
     - 1 MHz
     - 1
     - -68.2
     - -74.9
   * - tt
     - 1
     - 4 MHz
     - 0.5
     - -49.1
     - -51.2
   * - ss_hot
     - 1
     - 1 MHz
     - 1
     - -68.5
     - -71.7
   * - ss_hot
     - 8
     - 1 MHz
     - 1
     - -61.6
     - -68.1
   * - ss_hot
     - 1
     - 4 MHz
     - 0.5
     - -45.5
     - -47.6

The thd bench holds the distortion of the whole transistor circuit at
100 kHz and 1 V differential output peak, with the source common mode at
0.1 V, at gains 1 and 8 against -80 dB (rows thd_g1 and thd_g8). The
table below gives it from the thd bench in the CI run of section 14,
every leaf extracted.

.. list-table::
   :header-rows: 1

   * - THD at 100 kHz, 1 V peak (dB)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - gain 1
     - -96.2
     - -84.9
     - -88.4
     - -103.3
     - -84.3
   * - gain 8
     - -84.2
     - -73.2
     - -76.0
     - -91.7
     - -75.4

At gain 1 such a signal takes the pins to -0.39 V and taps t8 and t4 to
-0.21 V and -0.06 V. Their off tap-side switches are narrow standard-vt
devices, because an lvt device there conducts 0.7 uA at ff and 125 C and
the gain-1 THD was -48.7 dB at ff_hot. At gain 8 the class-A output
stage, 0.31 V from a rail at 1.62 V, sets the distortion, and the row is
unmet at the three corners at 1.62 V.

At 1.4 V differential output peak and gain 1 the pins reach -0.6 V with a
0.1 V common mode, beyond their -0.3 V limit, and the THD at 10 kHz falls to -82.7 dB at tt and -60.0 dB at ff_hot (model).
Keep the gain-1 signal within 1 V differential peak where the common mode
is near ground.

6 Overdrive recovery
====================

An EMF step from 0.05 V to 0.6 V differential (and its negative) at gain 8
drives the outputs into the rails for 1 us and then returns, with 2 ns
edges and the source common mode at 0.1 V (``make recovery``, recovery
bench, every leaf extracted with the routes to ground). The output stays
clipped for about 100 ns at tt after the overdrive ends, because both
stages saturate, and then slews back. Recovery is timed from the return
edge until the differential output last leaves a band of 0.1% (or 1%) of
the step back from the clipped level. The table below gives each figure,
the worse of both polarities, from ``signoff sim signoff/quoin_pga.toml
recovery --corner C`` at each of the five corners on commit 58681fe.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Clipped differential output (V)
     - 1.737
     - 1.546
     - 1.556
     - 1.921
     - 1.546
   * - Recovery to 0.1% of the step back (ns)
     - 497
     - 637
     - 679
     - 381
     - 380
   * - Recovery to 1% of the step back (ns)
     - 392
     - 488
     - 518
     - 312
     - 323
   * - Largest output common-mode excursion (mV)
     - 52.3
     - 69.3
     - 132.6
     - 20.4
     - 70.2

While the outputs sit at the rails CMFB2 loses control, so the output
common mode moves most at ss_cold. An ADC that samples during recovery
must accept that excursion in its input common-mode range.

7 Power-down and wake-up
========================

With pd high the IP is powered down. The decoder drives pwdn and its
complement pwdnb to the analog blocks. The enables ignore pd, so the
selected tap switches keep each summing node on its string, and both
strings stay connected to their input pins. In
the bias, the beta multiplier's gates are pulled to their rails, the
start-up's pull-up is opened by a series switch and the start-up node is
held low. In the core, the mirror references are clamped (isnk1 and isnk2
to vdd, isrc1 and isrc2 to vss), the mid-supply divider is opened at both
ends with vmid held at vss, and midp and midn are pulled to vss while the
loads' gates go to vdd. Both output devices are then off and each output
is high-impedance, left at the level that its load and its string set.
No gate floats.

The table below gives each terminal's current 100 us after pd rose, as
its mean over the 5 us before, and the level at which each output rests,
from ``signoff sim signoff/quoin_pga.toml powerdown --corner C`` with
every leaf extracted. Currents are positive into the IP: into vdd, into
each input pin from its source and into each output from its load's
mid-supply source. The source holds 0.8 V differential at the EMF
throughout (0.8 V at gain 1 with 0.2 V common mode, 0.1 V at gain 8 with
0 V). Only leakage flows from vdd, most of it in the output loads at the
fast hot corner. The input pins and the outputs carry the strings'
current, since the strings stay connected and each output is held near
mid-supply by its load. A part that must not load its driver in
power-down should therefore see its source near the output's level.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - vdd (gain 1, 0.2 V, uA)
     - 0.0052
     - 0.1918
     - 0.0010
     - 0.0017
     - 5.2306
   * - vdd (gain 8, 0 V, uA)
     - 0.0052
     - 0.1923
     - 0.0011
     - 0.0017
     - 5.2448
   * - inp (gain 1, 0.2 V, uA)
     - -1.27
     - -0.76
     - -0.81
     - -1.94
     - -1.06
   * - inn (gain 1, 0.2 V, uA)
     - -4.68
     - -3.67
     - -3.92
     - -5.95
     - -4.83
   * - outp (gain 1, 0.2 V, uA)
     - 4.53
     - 3.48
     - 3.79
     - 5.74
     - 2.26
   * - outn (gain 1, 0.2 V, uA)
     - 1.42
     - 0.79
     - 0.94
     - 2.14
     - -1.10
   * - outp level (gain 1, 0.2 V, V)
     - 0.855
     - 0.775
     - 0.772
     - 0.933
     - 0.787
   * - outn level (gain 1, 0.2 V, V)
     - 0.886
     - 0.802
     - 0.801
     - 0.969
     - 0.821
   * - inp (gain 8, 0 V, uA)
     - -3.61
     - -2.75
     - -2.94
     - -4.69
     - -3.64
   * - inn (gain 8, 0 V, uA)
     - -4.04
     - -3.12
     - -3.33
     - -5.19
     - -4.12
   * - outp (gain 8, 0 V, uA)
     - 4.02
     - 3.03
     - 3.32
     - 5.16
     - 1.71
   * - outn (gain 8, 0 V, uA)
     - 3.63
     - 2.69
     - 2.96
     - 4.71
     - 1.29
   * - outp level (gain 8, 0 V, V)
     - 0.860
     - 0.780
     - 0.777
     - 0.938
     - 0.793
   * - outn level (gain 8, 0 V, V)
     - 0.864
     - 0.783
     - 0.780
     - 0.943
     - 0.797

When pd falls, the start-up, not a supply ramp, takes the beta multiplier
out of its zero-current state, and the outputs settle to their final
value. The wake-up time runs from the fall of pd until the differential
output is within 0.5 mV of its final value and the output common mode
within 2 mV of its own. It is measured at gain 1 with 0.2 V input common
mode and at gain 8 with 0 V, both to 0.8 V differential, each after
100 us in power-down, and the start-up's kick gate must be below 100 mV
once the outputs have settled.

The table below gives the wake-up of both cases at every corner, from the
same runs. Every case but gain 8 at ss_cold settles last in the output
common mode, so the wake-up is set by the bias and CMFB2 more than by the
gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - wake-up (gain 1, 0.2 V, us)
     - 1.21
     - 1.49
     - 1.20
     - 0.98
     - 1.34
   * - kick gate after the wake (gain 1, 0.2 V, mV)
     - 4.5
     - 3.7
     - 2.5
     - 6.1
     - 3.5
   * - wake-up (gain 8, 0 V, us)
     - 1.21
     - 1.49
     - 1.21
     - 0.98
     - 1.34
   * - kick gate after the wake (gain 8, 0 V, mV)
     - 4.5
     - 3.7
     - 2.5
     - 6.1
     - 3.5

The plot below shows one wake at tt and at ss_hot (``make plots``). About
0.3 us (tt) to 0.4 us (ss_hot) after pd falls the loads turn on ahead of
CMFB2, so the output common mode peaks at 1.71 V at tt and 1.55 V at
ss_hot and stays more than 0.1 V above its final value for 0.25 to
0.3 us, and the differential output overshoots to 1.03 V before both
settle.
An ADC must not convert during the wake-up.

.. image:: plots/wake.png
   :width: 500

8 Gain changes while running
============================

The gain pins are static in the specification, but the code may be
changed between conversions. The gainchange bench holds 0.15 V
differential at the EMF, so that every output (0.15 to 1.2 V differential)
is inside the swing, and applies each of the twelve ordered code changes
with 1 ns edges through 100 Ohm. The time runs from the code edge to the
differential output within 0.5 mV of its new value. The band is fixed in
volts, since 0.1% of the new value would fall to the solver's tolerance
at gain 1. The decoder's dead time leaves both summing nodes open for
under 1.4 ns, and the charge of the switch that turns off kicks each
summing node. The slow part of every change is the ladder's segment
capacitors recharging through the strings.

The table below gives the twelve times at tt and at ss_hot, the worst
corner, from the gainchange bench in the CI run of section 14, every leaf
extracted, each change recorded to 1.3 us after the code edge. The worst
change at each corner is 8 to 1, at 465 ns at tt, 608 ns at ss_hot,
602 ns at ss_cold, 350 ns at ff_cold and 371 ns at ff_hot. The row
gainchange (at most 500 ns) is met at tt and at both fast corners and
missed at both slow corners, and stands in ``signoff/pending``. After
the tap moves, the ladder's segment capacitors relax through the
224 kOhm strings with a time constant of 66 ns at tt to 94 ns at ss_hot,
which the loop cannot speed up.

.. list-table::
   :header-rows: 1

   * - Change of gain
     - tt (ns)
     - ss_hot (ns)
   * - 1 to 2
     - 277
     - 353
   * - 1 to 4
     - 368
     - 474
   * - 1 to 8
     - 444
     - 599
   * - 2 to 1
     - 282
     - 377
   * - 2 to 4
     - 339
     - 436
   * - 2 to 8
     - 435
     - 589
   * - 4 to 1
     - 385
     - 492
   * - 4 to 2
     - 349
     - 450
   * - 4 to 8
     - 412
     - 563
   * - 8 to 1
     - 465
     - 608
   * - 8 to 2
     - 429
     - 552
   * - 8 to 4
     - 392
     - 499

9 Behavioural model
===================

``model/pga_amp.va`` is a Verilog-A model of the amplifier core, compiled
by OpenVAF (``make model``). It has a transconductance first stage with a
tanh current limit (the slew rate), a fold pole, the first-stage node with
its resistance and capacitance, a second stage with its own current limit,
the Miller capacitor with its nulling resistor, the cross-coupled
negative-Miller pair, a static output common-mode conductance, soft swing
limits at each rail, and white and flicker input noise. It uses
continuous-time constructs only.

The model bench fits it at each corner from the drawn core itself. Two AC
runs, one driving the summing nodes and one injecting a known current at
midp and midn, fit each stage apart. A large step fits the slew rate and
the swing limits, a slow ramp through the closed loop fits the output
stage's current limit, and a .noise run fits the noise. The fitted model then runs in the same
closed loop as the transistors' unity-gain measurement, with the real
ladder, decoder, load and sources, and the bench prints both unity-gain
frequencies. The table below gives the fitted figures, from the model
bench in the run of ``signoff run signoff/quoin_pga.toml`` in .ci/run on a
clean clone of commit 0d36cc0. The fitted Cc and Cnm include the wiring that the stage
fit attributes to them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Unity-gain frequency, model (MHz)
     - 39.67
     - 28.97
     - 27.38
     - 53.99
     - 51.18
   * - Unity-gain frequency, transistors (MHz)
     - 39.76
     - 29.0
     - 27.4
     - 54.21
     - 51.46
   * - Difference, row model_ugb (%)
     - 0.23
     - 0.1
     - 0.07
     - 0.41
     - 0.53
   * - First-stage gain (dB)
     - 62.9
     - 60.7
     - 61.3
     - 64.2
     - 59.1
   * - Second-stage gain (dB)
     - 24.2
     - 22.9
     - 23.6
     - 25.4
     - 23.8
   * - gm1 (mS)
     - 0.53
     - 0.44
     - 0.41
     - 0.63
     - 0.62
   * - gm2 (mS)
     - 3.02
     - 2.35
     - 2.61
     - 3.84
     - 3.22
   * - Cc, fitted (pF)
     - 2.02
     - 2.28
     - 2.3
     - 1.77
     - 1.73
   * - Cnm, fitted (pF)
     - 0.14
     - 0.14
     - 0.16
     - 0.12
     - 0.08
   * - Rz, fitted (kOhm)
     - 1.03
     - 1.21
     - 1.11
     - 0.89
     - 0.99
   * - First pole (kHz)
     - 1.81
     - 1.98
     - 1.6
     - 1.86
     - 3.94
   * - Second pole (MHz)
     - 166
     - 134
     - 145
     - 204
     - 167
   * - Zero, left half plane (MHz)
     - 114
     - 91
     - 96
     - 145
     - 137
   * - Fold pole (MHz)
     - 132
     - 104
     - 104
     - 157
     - 154
   * - Slew rate, row model_slew (V/us)
     - 28.6
     - 23.8
     - 16.6
     - 35.4
     - 47.0
   * - Output swing, high (V)
     - 1.757
     - 1.578
     - 1.569
     - 1.936
     - 1.587
   * - Output swing, low (V)
     - 0.021
     - 0.033
     - 0.013
     - 0.015
     - 0.041
   * - Input noise, white (nV/rtHz)
     - 15.5
     - 19.9
     - 15.9
     - 12.1
     - 16.3
   * - Flicker corner (kHz)
     - 69
     - 40
     - 80
     - 116
     - 57

The model leaves out the common-mode loops' dynamics (the output common
mode is held by a static conductance), supply current and PSRR, offset and
the input common-mode range. Its output stage is fitted up to 1.2 V
differential, and nearer the rails the transistors compress sooner.

10 Negative-Miller compensation
===============================

The nmc bench compares the design with the same amplifier without the
Cnm pair, whose Miller capacitors are retuned to the smallest value that
keeps both the differential margin at gain 1 and the worst common-mode
margin of the design. Cnm is removed and Cc is found on a copy of the
extracted netlist by a bisection of five steps between the design's Cc
and 1.3 times it. The table below gives the result at every corner, from
the nmc bench in the CI run of section 14.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Design, unity-gain frequency (MHz)
     - 40.14
     - 29.22
     - 27.73
     - 53.52
     - 51.45
   * - Design, differential margin at gain 1 (deg)
     - 78.2
     - 78.6
     - 79.0
     - 77.2
     - 75.9
   * - Design, worst common-mode margin (deg)
     - 59.3
     - 63.3
     - 65.9
     - 54.3
     - 53.7
   * - Reference, Cc retuned (pF)
     - 2.16
     - 2.46
     - 2.44
     - 1.91
     - 1.91
   * - Reference, unity-gain frequency (MHz)
     - 36.20
     - 26.33
     - 25.01
     - 48.01
     - 46.70
   * - bw_ratio (stretch, >= 1.3)
     - 1.109
     - 1.110
     - 1.109
     - 1.115
     - 1.102

The stretch row nmc_bandwidth asks for a ratio of 1.3 and is not met. In
common mode Cnm adds to Cc, so the reference must keep nearly the same Cc
to hold the common-mode margin, and the bandwidth gains only 10 to 11.5%.
The sweep of ``make nmc`` at tt (figure 6) steps Cnm from 0 to 3 units a
side with Cc retuned at each point. The design's one unit a side is the
best of them, at 39.5 MHz against 36.6 MHz without the pair.

11 Gain decoder
===============

The decoder, ``rtl/pga_decoder.sv``, turns the code into one-hot enables
with break-before-make: each enable is its own code and none of the other
three enables, so a new tap pair turns on only after the old one is off.
Each interlock gate reads the other enables on the nets that leave the
block, after their final drivers (inv_12), so that resynthesis cannot
take the dead time away, and ``flow/netlist_to_spice.py`` checks this in
the routed netlist. The decoder also takes pd and drives pwdn and pwdnb
through clkinv_16 cells, each into up to 0.5 pF of power-down gates. The
enables ignore pd.
It goes through the stock ORFS flow on sky130hd (``make flow``). The
routed gate netlist, typed out by ``flow/netlist_to_spice.py``, is its
schematic, and the routed GDS, with the ports labelled on metal by
``flow/label_pins.py``, is its layout. The analog benches simulate the
netlist that Magic extracts from that GDS. The kit's clkdlybuf4s15_1 and
buf_16 are kept out of the flow, because Magic's full rules find licon.8a
inside them in the routed layout. Its
timing uses a virtual 10 ns clock with 2 ns input and output delays, a
0.2 pF load on each enable and a 5% derate, at the slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) Liberty corners. The table below gives the
logic and flow figures from ``signoff sim`` of the logic, flow and decoder
benches on the routed layout, not from the run of section 4.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
   * - logic_bench
     - self-checking bench failures
     - 0
     - 0
   * - logic_checks
     - comparisons made
     - at least 16
     - 48
   * - logic_reset
     - unknown outputs after power-up
     - 0
     - 0
   * - flow_setup
     - worst setup slack, slow and fast (ns)
     - at least 0
     - 1.493
   * - flow_hold
     - worst hold slack, slow and fast (ns)
     - at least 0
     - 4.459
   * - flow_violations
     - routing and DRC violations
     - 0
     - 0
   * - flow_derate
     - derate in the slack figures (%)
     - at least 5
     - 5.00
   * - decoder_overlap
     - enable overlap, worst code change, every corner (ns)
     - 0
     - 0

The decoder bench drives the extracted decoder through every code change
with the ladder's switch gates as its load, and pwdn and pwdnb each into
0.5 pF, in the run of ``signoff run signoff/quoin_pga.toml`` in .ci/run
named in section 14. No two enables are above 0.4 V at once at any
corner. The dead time between them and the slowest edge of pwdn and pwdnb
are given in the
table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Dead time (ns)
     - Slowest edge of pwdn and pwdnb, 10 to 90% (ns)
   * - tt
     - 0.61 to 0.67
     - 0.46
   * - ss_hot
     - 0.92 to 0.99
     - 0.73
   * - ss_cold
     - 1.27 to 1.33
     - 0.67
   * - ff_cold
     - 0.42 to 0.48
     - 0.35
   * - ff_hot
     - 0.60 to 0.65
     - 0.50

The setup slack is taken as OpenSTA cuts the interlock's loops, which the
review discusses (design review, finding D1).

12 Layout
=========

The core is drawn by ``layout/pga_core.py`` with klayout.db, with the
resistors and MIM units from the kit's Magic device generator. It is
106.6 by 372.0 um (39,636 um2). The input pair is common-centroid with
dummies, the mirrors are interdigitated, and the Cc and Cnm pairs share one
6 by 8 MIM array with a ring of dummies, both Cc centroids and the Cnm
pair at its centre. The power-down clamps and the divider's bottom switch
end the first row of the n mirrors, and the p clamps and the divider's
top switch end the second row of the output loads, so that no matched
device moves within its row.

The ladder is drawn by ``layout/pga_ladder.py``, which takes every size
from ``cells/gen_pga_ladder.py``. It is 201.2 by 154.2 um (31,023 um2).
Both strings share one array of eight rows, interleaved in runs of eight
units along a snake that turns at the row ends, with a vss shield track
between the jumpers inside a run and those between runs, and a dummy tied
to vss at each end of every row. Unit by unit, the interleave coupled the
two strings by 0.42 pF; in runs of eight the extraction gives 0.10 pF. Each string's five MIMs stand beside the array on its own
side. The 40 switches (the tap-side devices of taps t8 and t4 are
nfet_01v8 of W 1 um, section 5) share one guard ring below the array, with the
summing-side devices at its centre so that ampp and ampn stay short, and
outp and outn leave at the opposite edge. Both blocks use the device
drawing of ``layout/devices.py``.

The bias is drawn by ``layout/pga_bias.py`` from the same device drawing
(``layout/devices.py``). It is 68.7 by 101.2 um (6,949 um2). The 1 : 4 pair
of the beta multiplier is one row with the diode at its centre and two
units of the wide device on each side, every island ended by dummies. The
start-up's sense and kick devices sit beside the pair in the same ring, and
its weak pull-up in a row of the pmos ring. The power-down devices stand
beside the nets they switch. The pull-up's series switch and the clamp of
pgate share one diffusion at the end of the pull-up's row, the clamp of
ngate shares the kick device's diffusion, and the clamp of the start-up
node ends the pair's row. The sense device has no dummies, and the start-up
node's column stands over it, because the node's capacitance sets how soon
the weak pull-up turns the kick on after power-down. The pmos mirror takes
its outputs round the diode and its mirror unit (isrc1, isrc2, diode,
mirror, isrc2, isrc1), and the two sinks are interdigitated in one island
above the pair. The resistor is one generated array of four res_high_po
bars side by side, joined in series by metal links. Its wiring adds 63 fF
to pgate, 60 fF to ngate and 13.5 fF to the start-up node.

The decoder's layout is its routed GDS from the flow (section 11), 40 by
40 um (1,600 um2). DRC (the kit's KLayout deck and Magic's full rules) and
LVS (Magic and netgen) of the core, the ladder, the bias and the decoder
are clean in ``signoff run signoff/pga_core.toml``.

.. image:: pga_core_layout.png
   :width: 300

The top is assembled by ``layout/pga.py``, which places the four leaves
from their GDS and joins them by explicit wires. It is 260.4 by 544.2 um
(141,684 um2). The ladder sits above the core with its switch row at its
lower edge, so that ampp and ampn drop on metal 4 straight onto the input
pair's pads. The decoder stands left of the core beside the switch row, and
its enables run under the ladder's edge on metal 2. Its gain pins leave
its lower edge on metal 2 and pd its left edge on metal 3, where each is
labelled. The bias sits left of the core, and its four lines cross to the
core's bias pins on metal 5. pwdn and pwdnb drop on metal 4 from the
decoder's left edge, beside the bias lines, and cross on metal 5 at their
own heights to the bias's pins and the core's columns. Each
output leaves the core on a metal-4 trunk that also takes the sense pin of
the same side, and reaches the ladder's upper corner on metal 5 round
the ladder's outer edge, clear of its columns and MIMs. The top adds at
most 0.9 fF between an output and any tap of the string that it closes,
against the 0.745 pF of the last segment. Supplies come from two metal-4
rails at the left edge, with metal-5 straps to every leaf.
``signoff/pga.toml`` runs DRC, LVS and extraction on the whole top and
holds the function bench's gain error and the settling bench's gain-4
step on it. DRC is clean in the kit's KLayout deck and Magic's full rules,
LVS (Magic and netgen) of the whole top against ``cells/pga.spice``
matches, and the gain error of the extracted top is 0.13, 0.42 and 0.78%
at tt, ss_hot and ff_cold against 1% (section 14's CI run).

The areas of the drawn blocks are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Cell
     - Size (um)
     - Area (um2)
   * - pga_core
     - 106.6 x 372.0
     - 39,636
   * - pga_ladder
     - 201.2 x 154.2
     - 31,023
   * - pga_bias
     - 68.7 x 101.2
     - 6,949
   * - pga_decoder
     - 40.0 x 40.0
     - 1,600
   * - pga (top)
     - 260.4 x 544.2
     - 141,684

The wires between the leaves are in no leaf's extraction.
``layout/routes.py`` (``make routes``) takes each route's capacitance as
that of its net in the extracted top, less that of the same ports in the
leaves' own extractions, with coupling counted as grounded, and writes it
as marked lines into ``benches/loop_wrapper.spice`` and into
``cells/pga_routed.spice``, the top typed out again from
``cells/pga.spice`` with the routes added, which the benches include.
``cells/pga.spice`` stays the top's LVS schematic, which may hold no ideal
capacitor. CI extracts again and fails if either file changes. A wire's
coupling to a net inside a leaf, such as a ladder tap, is thus grounded on
the wire's side and missing on the other, so the row top_settling times
the gain-4 step on the whole extracted top, at ss_hot with 1.62 and
1.98 V and with 0 and 0.2 V of source common mode. The values from the
present layout are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Route
     - From, to
     - Capacitance (fF)
   * - ampp, ampn
     - switch row to the input pair
     - 8.77, 8.64
   * - en1, en2, en4, en8
     - decoder to both switch groups
     - 12.08, 14.15, 13.62, 11.10
   * - outp, outn
     - core outputs and sense pins to the ladder
     - 51.47, 54.65
   * - cm1
     - cm1o to cm1i in the core
     - 2.81
   * - isrc1, isrc2, isnk1, isnk2
     - bias to the core
     - 16.07, 15.95, 18.27, 22.87
   * - pwdn, pwdnb
     - decoder to the bias and the core
     - 24.29, 26.74

.. image:: pga_layout.png
   :width: 300

13 Typical performance curves
=============================

The curves below are drawn by ``quoin/plots.py`` (``make plots``) from the
benches at tt on the extracted core and from the recorded sweeps. Each
plot's title names its run.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Figure
     - Curve
     - File
   * - 1
     - open-loop gain and phase, last 0 dB crossing marked
     - ``plots/openloop.png``
   * - 2
     - closed-loop response from the EMF at every gain
     - ``plots/closedloop.png``
   * - 3
     - step response at gain 4
     - ``plots/settling.png``
   * - 4
     - noise density at every gain (model)
     - ``plots/noise.png``
   * - 5
     - THD against amplitude at every gain (model)
     - ``plots/thd.png``
   * - 6
     - negative-Miller sweep
     - ``plots/nmc.png``
   * - 7
     - overdrive recovery at gain 8, with the output common mode
     - ``plots/recovery.png``
   * - 8
     - the drawn core
     - ``pga_core_layout.png``

.. image:: plots/openloop.png
.. image:: plots/closedloop.png
.. image:: plots/settling.png
.. image:: plots/noise.png
.. image:: plots/thd.png
.. image:: plots/nmc.png
.. image:: plots/recovery.png

14 Verification status
======================

``bash .ci/run`` builds every view from source and runs ``signoff run``
on the three configurations. In its run on a clean clone of commit
c0e39dd with HOME empty (77 minutes on a machine with 8 cores, exit 0),
every leaf was simulated from its extraction, the power-down devices
drawn:

- ``signoff/pga.toml`` (DRC, LVS and extraction of the whole top, the
  gain error of the extracted top at tt, ss_hot and ff_cold, and its
  gain-4 settling at ss_hot with 1.62 and 1.98 V, 387.8 ns at worst)
  ended SIGNOFF PASS.
- ``signoff/pga_core.toml`` (DRC, LVS and extraction of the four leaves,
  core_ugb with every neighbour drawn, and the planted faults
  sense_gate_net and ladder_tap_offset, both caught by LVS) ended SIGNOFF
  PASS.
- ``signoff/quoin_pga.toml`` met 35 of its 37 rows, and ended SIGNOFF OPEN.
  Of its six planted faults, five were caught, and pullup_switch_polarity
  stands in ``signoff/pending`` as a miss. The two open rows, thd_g8 and
  gainchange, stand there with their best figures.

thd_g8 is unmet at the corners at 1.62 V (-73.2 dB at ss_hot in that run),
because the class-A output stage comes within 0.31 V of a rail at 1 V
differential peak and the loop gain at 100 kHz at gain 8 is near 30.
Three recorded attempts on the output devices reached -77.8 dB at best
(design notes, section 2). gainchange is unmet at the slow corners
(607.9 ns at ss_hot and 602.3 ns at ss_cold, change 8 to 1), because the
ladder's segment capacitors relax through the strings after the tap
moves (section 8). The stretch row nmc_bandwidth is unmet at 1.10 to
1.11 (section 10).

The planted fault pullup_switch_polarity (the start-up's series switch on
pwdnb) is not caught by the wake row, and stands in ``signoff/pending`` as
a miss: the switch that the slip closes in power-down charges the
pull-up, so the wake-up comes sooner (design notes, item 54).

On the same machine a clean clone of commit f755b96 had taken 178
minutes, over the 120 that CI is allowed. Since then the gainchange
record ends 1.3 us after the change, the powerdown record takes steps of
up to 50 ns, the model bench's steps up to 1 ns, the decoder bench's up
to 20 ps, the simulations use KLU, the nmc bench's search of the
reference is shorter, and the row model_slew comes from the slew bench
(design notes, section 4). In the run of c0e39dd the rows of
``signoff/quoin_pga.toml`` took 56 minutes and its faults 9.4.

``make release`` runs ``signoff run --release`` on every configuration.
The release bars admit no open item, so it cannot pass while thd_g8 is
open. Its lines of verdict, from its run on a clean clone of commit
379ac4b with HOME empty, are given below (the fail line of thd_g8 is cut
after its figure).

.. code-block:: text

   == signoff run signoff/pga.toml --release
   SIGNOFF PASS pga: 5 passed; not applicable: lef, rebuilt, goals, faults
   == signoff run signoff/pga_core.toml --release
   SIGNOFF PASS pga_core: 6 passed; not applicable: lef, rebuilt, goals
   == signoff run signoff/quoin_pga.toml --release
   FAIL  spec         32 of 33 items passed, 3525 s
           fail thd_g8: -73.2448 dB (at most -80) at ss_hot; 5 values from -91.744 to -73.245, 3 outside
   PASS  faults       3 of 3 items passed, 553 s
   SIGNOFF FAIL quoin_pga (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

That release run predates power-down and gain changes, and was not run
again: with thd_g8 and gainchange open, the release bars stay closed.
