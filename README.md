# quoin-pga

quoin-pga is a fully differential programmable-gain amplifier and ADC driver
for a microcontroller on SKY130 (sky130A). It takes a ground-referenced
differential signal (common mode 0 to 0.2 V, 1 kOhm per leg) and drives 2 pF
in parallel with 10 kOhm per output, with the output common mode at
mid-supply. Two static pins select a gain of 1, 2, 4 or 8 from the source
EMF. It runs from 1.62 to 1.98 V between -40 and 125 C. The amplifier is a
two-stage Miller design with a cross-coupled negative-Miller capacitor pair.
A pin pd powers it down to leakage, and it wakes within 2 us.

## 1 Block diagram

One side of the signal path is shown; the other is its mirror image.

```
 source -1k- inp --+ 224 kOhm res_high_po string, tuned MIM ladder    +-- outn
                   |  taps  t8   t4   t2   t1  (2 series nfet switches each)
                   +---------------------------> ampp (summing node)

 gain1 gain0 --> pga_decoder --> en1 en2 en4 en8 --> tap switches
 pd ----------/              \--> pwdn pwdnb --> pga_bias, pga_core (power-down)

            +------------------------- pga_core ---------------------------+
 ampp ampn->| pga_input: lvt pair, folded cascode, CMFB1 keeper -> midp midn |
            |    ^ cm1 line (first-stage common mode)                      |
            | pga_output: CS pair, PMOS loads, CMFB2 ---------------------> |-> outp outn
            | pga_comp: Cc + Rz a side, cross-coupled Cnm pair             |
            +--------------------------------------------------------------+
 pga_bias (beta multiplier, DC start-up) -> isrc1 isrc2 isnk1 isnk2
```

The table below gives the main rows, each at its worst corner. Basis
"extracted" means that the drawn core, ladder, bias and decoder were
simulated from their extractions, with each wire between them as one
capacitor to ground, read from the extracted top. The rows whose names
begin with top_ simulate the whole extracted top, so they also hold each
wire's coupling to the nets inside the leaves. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives every row with its typical
figure, the curves, the model, the decoder, the layout and the open items.

<!-- rows: typed out by quoin/rows.py (make rows) -->

From signoff run of the three configurations in .ci/run on a clean clone of commit c0e39dd with HOME empty, 2026-12-27:

| Row | Limit | Worst | Where | Basis | Status |
|-----|-------|-------|-------|-------|--------|
| dc_gain | >= 70 dB | 80.22 | ff_hot | extracted | met |
| ugb | >= 25 MHz | 27.73 | ss_cold | extracted | met |
| pm_diff | >= 55 deg | 75.88 | ff_hot | extracted | met |
| pm_cm | >= 50 deg | 53.66 | ff_hot | extracted | met |
| swing_high | <= 150 mV | 52.97 | ss_cold vdd=1.62 | extracted | met |
| swing_low | <= 150 mV | 41.55 | ff_hot vdd=1.62 | extracted | met |
| settling | <= 400 ns | 336.4 | ss_hot | extracted | met |
| top_settling | <= 400 ns | 387.8 | ss_hot cm=0.2 vdd=1.98 | extracted | met |
| offset | <= 3 mV | 2.441 | tt, sigma of 30 samples | extracted | met |
| iq | <= 0.9 mA | 0.7935 | tt | extracted | met |
| function | <= 1 % | 0.7788 | ff_cold | extracted | met |
| thd_g1 | <= -80 dB | -84.33 | ff_hot | extracted | met |
| thd_g8 | <= -80 dB | -73.21 | ss_hot | extracted | unmet, pending |
| idd_pd_tt | <= 1 uA | 0.005242 | tt | extracted | met |
| idd_pd | <= 20 uA | 5.245 | ff_hot | extracted | met |
| wake | <= 2 us | 1.491 | ss_hot | extracted | met |
| gainchange | <= 500 ns | 607.9 | ss_hot | extracted | unmet, pending |

<!-- end of rows -->

## 2 Set-up

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice 45, Magic,
netgen, KLayout with its Python module `klayout`, OpenVAF, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, and the
`signoff` command on the PATH. `signoff` is the project's sign-off. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed is on the pending list, and the run is not
signed off.

```
bash .ci/run
make
```

`bash .ci/run` installs the Python packages, builds every view from
source and checks the generated netlists against the committed ones, then
runs `make check`: the tests of the measurement code and `signoff run` on
each configuration in `signoff/` (quoin_pga.toml for the specification's
rows, pga_core.toml for the DRC, LVS and extraction of the four drawn
leaves, pga.toml for those of the whole top and the gain error and
settling of the extracted top), and prints
`signoff/pending`. `make` then runs the whole circuit at typical (the
function bench at tt), as `make sim` does.

The layouts come from one klayout.db script a block in layout/, with the
resistors and MIM units made by the kit's Magic device generator and the
device drawing that the blocks share in layout/devices.py. `make flow`
runs the decoder through the stock ORFS flow on sky130hd, types its routed
gate netlist out into `cells/pga_decoder.spice` and writes its layout, the
routed GDS with the ports labelled on metal, to build/gds/pga_decoder.gds.
`make routes` extracts the top and the leaves and types out
`cells/pga_routed.spice` (the top with the capacitance of the wires
between its leaves, each to ground), which the benches include, and the
same values into
`benches/loop_wrapper.spice`.

The targets below run single benches and the sweeps that are too long for
CI. Each sweep writes its results, failed points included, to
`doc/results/`.

| Target | What it runs |
|--------|--------------|
| `make sim BENCH=name CORNER=name` | one bench at one corner (default: function at tt), printing every figure |
| `make model` | compiles model/pga_amp.va with OpenVAF into build/model |
| `make thd` | closed-loop THD on the model against amplitude and frequency at every gain and corner, and the transistor comparison at tt and ss_hot |
| `make noise` | closed-loop noise density and integrated noise on the model at every gain and corner |
| `make sweeps` | both sweeps on one fit of the model at each corner |
| `make routes` | the routes' capacitance from a fresh extraction of the top |
| `make rows RUN="..."` | the datasheet's table of rows and the README's table of main rows, from the last `signoff run` of every configuration |
| `make release` | `signoff run --release` on every configuration |
| `make nmc` | Cnm swept with Cc retuned to equal margin, and Cc swept with and without Cnm, at tt |
| `make recovery` | overdrive recovery at gain 8 at tt |
| `make logic` | the decoder's Icarus benches |
| `make plots` | the datasheet's curves in doc/plots |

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
| cells/ | one SPICE subcircuit a block, pga_core.spice and pga.spice; pga_ladder.spice is generated by gen_pga_ladder.py, pga_decoder.spice by flow/netlist_to_spice.py and pga_routed.spice by layout/routes.py |
| benches/ | one ngspice deck a bench name, the Tian probe wrapper, and block benches in blocks/ |
| quoin/ | Python measurement code (Tian's loop gain, margins, bandwidth, settling, start-up), the model fit and bench, the sweeps and the plots |
| model/ | pga_amp.va, the Verilog-A model of the amplifier core |
| rtl/, tb/ | the decoder's SystemVerilog and its Icarus benches |
| flow/ | the decoder's ORFS configuration, SDC, flow script, and the scripts that type out its gate netlist and label its GDS |
| tests/ | pytest tests, with tests/cases for inputs the project writes and tests/faults for the planted faults |
| layout/ | devices.py, the device drawing that the blocks share, pga_core.py, pga_ladder.py and pga_bias.py, the klayout.db scripts that draw the leaves, pga.py, which places them and draws the wires of the top, routes.py, which writes the routes' capacitance into the netlists that the benches include, and render.py, which writes the layout pictures |
| signoff/ | the three configurations, the copy of the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the layout pictures, the plots and the sweeps' results |
