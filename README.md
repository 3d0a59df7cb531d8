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
 source -1k- inp --+ 224 kOhm res_high_po string, equal-RC MIM ladder +-- outn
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
benches measure. Each figure comes from `signoff run signoff/quoin_pga.toml`
on the schematic netlists (with estimated wire loads, no layout) and the
sky130A models at the five locked corners. Mismatch rows use 30 fixed seeds
at tt. No figure here comes from an extracted layout or from the model.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|-----|--------|-------|----|--------|---------|---------|--------|
| dc_gain | open-loop DC gain, lower extreme (dB) | >= 70 | 86.3 | 82.9 | 84.7 | 88.7 | 80.3 |
| ugb | open-loop unity-gain frequency (MHz) | >= 25 | 41.0 | 29.7 | 27.4 | 56.2 | 54.0 |
| pm_diff | differential margin at gain 1 (deg) | >= 55 | 81.6 | 81.8 | 81.4 | 80.8 | 79.0 |
| pm_gains | differential margin, gains 2, 4, 8 (deg) | >= 45 | 77.9 | 77.8 | 77.9 | 77.6 | 75.8 |
| pm_cm | common-mode margin, both probes, every gain (deg) | >= 50 | 70.6 | 73.8 | 75.9 | 66.5 | 66.2 |
| cnet | net capacitance at midp, midn (fF) | >= 0 | 84.8 | 101.7 | 70.9 | 73.5 | 204.5 |
| startup | longest start after a supply ramp (us) | <= 20 | 1.00 | 1.22 | 0.97 | 0.82 | 1.09 |
| swing_high | gap to vdd at 1.62 V (mV) | <= 150 | 40.4 | 43.3 | 53.1 | 38.4 | 34.2 |
| swing_low | gap to ground at 1.62 V (mV) | <= 150 | 22.2 | 33.0 | 13.2 | 15.9 | 41.5 |
| settling | 0.4 V step to 0.1% at gain 4 (ns) | <= 400 | 261 | 350 | 348 | 192 | 274 |
| function | worst gain error from the EMF (%) | <= 1 | 0.06 | 0.51 | 0.27 | 0.77 | 0.45 |
| vocm | output common mode from mid-supply (mV) | <= 20 | 1.9 | 2.7 | 9.8 | 10.3 | 1.7 |
| iq | quiescent current, load excluded (mA) | <= 0.9 | 0.79 | | | | |
| gain8_emf (project) | gain 8 from the EMF, positive half-wave | 7.92 to 8.08 | 8.00 | 8.04 | 8.02 | 7.94 | 7.96 |

The mismatch rows, at tt over 30 seeds, are met as follows.

| Row | Figure | Limit | Result |
|-----|--------|-------|--------|
| pm_diff_mismatch | lowest differential margin at gain 1 | >= 55 deg | 80.3 deg |
| cnet_mismatch | lowest net capacitance | >= 0 fF | 25.4 fF |
| offset | input offset sigma at gain 1 | <= 3 mV | 2.57 mV |
| psrr (stretch) | lowest PSRR at 100 kHz | >= 40 dB | 56.2 dB |

The Verilog-A model, the decoder's logic bench and flow, the negative-Miller
sweep, the drawn core and the planted faults are not built yet. They, and
every other open item, are listed in `signoff/pending`, which CI prints.

## 3 Set-up

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice 45 and the
`signoff` command on the PATH. `signoff` is the project's sign-off. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed is on the pending list.

```
python3 -m pip install numpy scipy pytest
make check
```

`make check` runs the tests of the measurement code and then `signoff run`
on each configuration in `signoff/`, and prints `signoff/pending`.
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
| tests/ | pytest tests, with tests/cases for inputs the project writes |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | design review and design notes |
