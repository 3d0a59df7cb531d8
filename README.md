# quoin-pga

quoin-pga is a fully differential programmable-gain amplifier and ADC driver
for a microcontroller on SKY130 (sky130A). It takes a ground-referenced
differential signal (common mode 0 to 0.2 V, 1 kOhm per leg) and drives 2 pF
in parallel with 10 kOhm per output, with the output common mode at
mid-supply. Two static pins select a gain of 1, 2, 4 or 8 from the source
EMF. It runs from 1.62 to 1.98 V between -40 and 125 C. The amplifier is a
two-stage Miller design with a cross-coupled negative-Miller capacitor pair.

## 1 Block diagram

One side of the signal path is shown; the other is its mirror image.

```
 source -1k- inp --+ 224 kOhm res_high_po string, tuned MIM ladder    +-- outn
                   |  taps  t8   t4   t2   t1  (2 series nfet_01v8_lvt each)
                   +---------------------------> ampp (summing node)

 gain1 gain0 --> pga_decoder --> en1 en2 en4 en8 --> tap switches

            +------------------------- pga_core ---------------------------+
 ampp ampn->| pga_input: lvt pair, folded cascode, CMFB1 keeper -> midp midn |
            |    ^ cm1 line (first-stage common mode)                      |
            | pga_output: CS pair, PMOS loads, CMFB2 ---------------------> |-> outp outn
            | pga_comp: Cc + Rz a side, cross-coupled Cnm pair             |
            +--------------------------------------------------------------+
 pga_bias (beta multiplier, DC start-up) -> isrc1 isrc2 isnk1 isnk2
```

## 2 Results

The table below gives every row of the specification that the transistor
benches measure. Each figure comes from one
`signoff run signoff/quoin_pga.toml --only spec` with the sky130A models at
the five locked corners. The amplifier core, pga_core, is simulated from the
netlist that Magic extracts from its drawn layout (capacitance only); the
bias, the ladder and the decoder are simulated from their schematics, with
the ladder's MIM bottom plates as marked estimates. Mismatch rows use 30
fixed seeds. No figure here comes from the model.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|-----|--------|-------|----|--------|---------|---------|--------|
| dc_gain | open-loop DC gain, lower extreme (dB) | >= 70 | 86.2 | 82.8 | 84.4 | 88.8 | 80.4 |
| ugb | open-loop unity-gain frequency (MHz) | >= 25 | 39.8 | 29.0 | 27.4 | 54.2 | 51.5 |
| pm_diff | differential margin at gain 1 (deg) | >= 55 | 78.4 | 78.9 | 79.3 | 77.4 | 75.8 |
| pm_gains | differential margin, gains 2, 4, 8 (deg) | >= 45 | 80.0 | 80.3 | 80.6 | 79.2 | 77.5 |
| pm_cm | common-mode margin, both probes, every gain (deg) | >= 50 | 68.0 | 70.8 | 72.1 | 64.6 | 63.8 |
| cnet | net capacitance at midp, midn (fF) | >= 0 | 700.8 | 725.3 | 714.5 | 686.9 | 775.1 |
| startup | longest start after a supply ramp (us) | <= 20 | 0.96 | 1.18 | 0.93 | 0.79 | 1.06 |
| swing_high | gap to vdd at 1.62 V (mV) | <= 150 | 40.1 | 43.1 | 53.0 | 37.9 | 33.9 |
| swing_low | gap to ground at 1.62 V (mV) | <= 150 | 22.1 | 33.0 | 13.2 | 15.9 | 41.5 |
| settling | 0.4 V step to 0.1% at gain 4, worst of 7 places (ns) | <= 400 | 232 | 309 | 286 | 170 | 279 |
| function | worst gain error from the EMF (%) | <= 1 | 0.13 | 0.37 | 0.15 | 0.81 | 0.50 |
| vocm | output common mode from mid-supply (mV) | <= 20 | 0.4 | 4.7 | 11.9 | 9.1 | 0.6 |
| iq | quiescent current, load excluded (mA) | <= 0.9 | 0.793 |  |  |  |  |
| gain8_emf | gain 8 from the EMF, positive half-wave (project) | 7.92 to 8.08 | 7.990 | 8.030 | 8.012 | 7.936 | 7.961 |
| closedloop_peaking | closed-loop peaking, every gain (project, dB) | <= 0.1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |

The mismatch rows, over 30 seeds each, are met as follows (same run).

| Row | Figure | Limit | Result |
|-----|--------|-------|--------|
| pm_diff_mismatch | lowest differential margin at gain 1, tt | >= 55 deg | 77.4 deg |
| cnet_mismatch | lowest net capacitance, tt | >= 0 fF | 643.6 fF |
| pm_diff_mismatch_cold (project) | lowest margin at gain 1, ss_cold and ff_cold | >= 55 deg | 76.4 deg |
| cnet_mismatch_cold (project) | lowest net capacitance, ss_cold and ff_cold | >= 0 fF | 624.6 fF |
| offset | input offset sigma at gain 1, tt | <= 3 mV | 2.66 mV |
| psrr (stretch) | lowest PSRR at 100 kHz, tt | >= 40 dB | 56.5 dB |

The drawn core (`layout/pga_core.py`, picture in `doc/pga_core_layout.png`)
is 104.9 x 356.4 um, 37,401 um2, with 3.05 pF of extracted wiring
capacitance, most of it on vdd and vss. `signoff run signoff/pga_core.toml`
passes DRC (the kit's KLayout deck and Magic's full rules) and LVS
(Magic and netgen), and catches its planted layout fault. Its one row,
core_ugb, reads 39.8, 29.0 and 54.2 MHz at tt, ss_hot and ff_cold on the
extracted core, but stays open in `signoff/pending` because the bias, the
ladder and the decoder that its bench uses are not drawn.

The closed-loop -3 dB bandwidth from the EMF is 8.8, 6.2, 4.6 and 3.6 MHz
at gains 1, 2, 4 and 8 at tt (closedloop, same run), and 6.4, 4.6, 3.4 and
2.5 MHz at ss_cold: the ladder trades about a quarter of it for a flat
response and fast settling (design notes, items 20 and 21).

The Verilog-A model, the decoder's logic bench and flow, the negative-Miller
sweep and two of the four planted faults are not built yet. They, and
every other open item, are listed in `signoff/pending`, which CI prints.

## 3 Set-up

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice 45, Magic,
netgen, KLayout with its Python module `klayout`, and the `signoff` command
on the PATH. `signoff` is the project's sign-off. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed is on the pending list.

```
python3 -m pip install numpy scipy pytest
make check
```

`make check` builds the core's layout (`make layout`: build/gds/pga_core.gds
from layout/pga_core.py, with the resistors and MIM units made by the kit's
Magic device generator), runs the tests of the measurement code, then
`signoff run` on each configuration in `signoff/` (quoin_pga.toml for the
specification's rows, pga_core.toml for the drawn core's DRC, LVS and
extraction), and prints `signoff/pending`.
`make sim` runs the whole circuit at typical and prints the gain and the
output common mode at every code. `bash .ci/run` does all of this from a
clean clone, as CI does.

## 4 Ports

The top level is `pga` in `cells/pga.spice`.

| Port | Direction | Function |
|------|-----------|----------|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | signal pins, each behind the 1 kOhm source, -0.3 to 0.9 V |
| outp, outn | output | outp - outn = G (EMF_p - EMF_n), common mode vdd / 2 |
| gain1, gain0 | input | 00, 01, 10, 11 select gains 1, 2, 4, 8 |

## 5 Repository

The folders below hold the project, one kind of file each.

| Folder | Contents |
|--------|----------|
| cells/ | one SPICE subcircuit a block, pga_core.spice and pga.spice; pga_ladder.spice is generated by gen_pga_ladder.py |
| benches/ | one ngspice deck a bench name, the Tian probe wrapper, and block benches in blocks/ |
| quoin/ | Python measurement code (Tian's loop gain, margins, bandwidth, settling, start-up) |
| tests/ | pytest tests, with tests/cases for inputs the project writes and tests/faults for the planted faults |
| layout/ | pga_core.py, the klayout.db script that draws the core, and render.py, which writes its picture |
| signoff/ | the two configurations, the copy of the locked limits and the pending list |
| doc/ | design review, design notes and the layout picture |
