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
between -40 and 125 C and draws 0.79 mA at 1.8 V and 27 C.

The amplifier is a two-stage Miller design. A pfet_01v8_lvt input pair
folds into an NMOS-cascode first stage, and a class-A common-source pair
drives the outputs. Each first-stage output has a Miller capacitor with a
nulling resistor to the output that it drives, and a cross-coupled
negative-Miller capacitor (Cnm) to the other output. In the differential
loop Cnm subtracts from the Miller capacitance, and in the common-mode
loops it adds to it. Two res_high_po strings, 224 kOhm each with a tuned
MIM ladder across their segments, close the loop in an inverting
configuration, and nfet_01v8_lvt switches at the summing nodes pick the
tap. A beta-multiplier with a DC start-up biases the core.

The block diagram below shows one side of the signal path. The other side
is its mirror image.

.. code-block:: text

    source -1k- inp --+ 224 kOhm res_high_po string, tuned MIM ladder   +-- outn
                      |  taps  t8   t4   t2   t1  (2 series nfet_01v8_lvt each)
                      +---------------------------> ampp (summing node)

    gain1 gain0 --> pga_decoder --> en1 en2 en4 en8 --> tap switches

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
