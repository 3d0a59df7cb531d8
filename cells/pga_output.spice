* ----------------------------------------------------------------------------
* pga_output.spice     class-A output pair and CMFB2
* ----------------------------------------------------------------------------

.subckt pga_output vdd vss midp midn outp outn senp senn cm1 isrc2 isnk2 pwdn pwdnb

* ----------------------------------------------------------------------------
* Bias references
* ----------------------------------------------------------------------------

XMNB   isrc2  isrc2  vss    vss  sky130_fd_pr__nfet_01v8     L=1    W=4     nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58     $ unit n mirror, 10 uA
XMPB   isnk2  isnk2  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=1    W=24    nf=2   ad=6.96 as=6.96 pd=49.2 ps=49.2     $ low Vov, so the loads stay near full current at 150 mV

* ----------------------------------------------------------------------------
* Common-source pair
* ----------------------------------------------------------------------------

* nearly all of the loads' 240 uA, since the string draws under 5 uA
XMNO1  outp   midp   vss    vss  sky130_fd_pr__nfet_01v8     L=0.5  W=40    nf=8   ad=7.25 as=7.25 pd=52.9 ps=52.9     $ gm2 near 2.5 mS
XMNO2  outn   midn   vss    vss  sky130_fd_pr__nfet_01v8     L=0.5  W=40    nf=8   ad=7.25 as=7.25 pd=52.9 ps=52.9     $ gm2 near 2.5 mS

* The loads must still deliver the 10 kOhm load and string current with
* 150 mV across them at 1.62 V and ss_cold, where the bias is 0.7 of typical.
XMPF1  outp   isnk2  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=1    W=576   nf=48  ad=87 as=87 pd=614 ps=614           $ 24 x reference, 240 uA; L=1 keeps it at low Vsd
XMPF2  outn   isnk2  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=1    W=576   nf=48  ad=87 as=87 pd=614 ps=614           $ 24 x reference, 240 uA; L=1 keeps it at low Vsd

* ----------------------------------------------------------------------------
* CMFB2
* ----------------------------------------------------------------------------

* high-value sense string keeps the load on the outputs light
XRS1   senp vcms vss sky130_fd_pr__res_high_po W=0.69 L=200
XRS2   senn vcms vss sky130_fd_pr__res_high_po W=0.69 L=200

* The bars' wiring capacitance puts a pole in the sense path near the CM
* loop's 7 MHz crossover. Two units across each sense resistor bypass it,
* top plates on vcms and the bottom plates on the driven side.
XCS1A  vcms senp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCS1B  vcms senp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCS2A  vcms senn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCS2B  vcms senn sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* mid-supply reference, two equal units, switched at both ends so that
* power-down opens it. vmid moves by half the difference of the two
* switches' drops, under 0.2 mV at every corner at these sizes.
XMZ5   rtop   pwdn   vdd    vdd  sky130_fd_pr__pfet_01v8     L=0.25 W=64    nf=4   ad=13.9 as=13.9 pd=97.7 ps=97.7     $ top switch; at L=0.15 it leaked 4 uA at ff_hot
XRM1   rtop vmid vss sky130_fd_pr__res_high_po W=0.69 L=200
XRM2   vmid rbot vss sky130_fd_pr__res_high_po W=0.69 L=200
XMZ6   rbot   pwdnb  vss    vss  sky130_fd_pr__nfet_01v8     L=0.25 W=16    nf=4   ad=3.48 as=3.48 pd=25.7 ps=25.7     $ bottom switch

* vmid is a 0.29 MOhm node beside the error pair's gate; with ideal 0.2 pF
* from it to each rail the extracted core's CM margin at ff_hot rose by 6
* degrees. One unit to each rail keeps it at half the supply above 3 MHz,
* top plates on vmid.
XCVP   vmid vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCVN   vmid vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* Error amplifier. It sinks the cm1 diode current in pga_input, so a high
* output common mode lowers cm1 and raises the first stage's top current.
* The loop then has the gain of both stages and the Miller capacitors, as
* the differential path has. Port cm1 is an addition to the plan's list.
* The pair is W=32: it must unbalance to steer the first stage, and the
* steering needed moves by 20% over the crossings of the ranges; at 16 um
* that left the output common mode 20.6 mV off at ss, 1.62 V, 125 C with
* R and C low.
XMET   et     isrc2  vss    vss  sky130_fd_pr__nfet_01v8     L=1    W=10    nf=1   ad=2.9 as=2.9 pd=20.6 ps=20.6       $ 25 uA tail
XME1   cm1    vcms   et     vss  sky130_fd_pr__nfet_01v8_lvt L=1    W=32    nf=4   ad=4.64 as=6.96 pd=33.2 ps=49.7     $ weak inversion for gm
XME2   ea2    vmid   et     vss  sky130_fd_pr__nfet_01v8_lvt L=1    W=32    nf=4   ad=4.64 as=6.96 pd=33.2 ps=49.7     $ weak inversion for gm
XMD2   ea2    ea2    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=3    W=12    nf=1   ad=3.48 as=3.48 pd=24.6 ps=24.6     $ matches the cm1 diode

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* Both output devices are held off, so each output is left to its load and
* strings and is never pulled to a rail. vmid, cut off by the divider's
* switches, is held at vss.
XMZ1   isnk2  pwdnb  vdd    vdd  sky130_fd_pr__pfet_01v8     L=0.5  W=1     nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58     $ loads' gates to vdd
XMZ2   isrc2  pwdn   vss    vss  sky130_fd_pr__nfet_01v8     L=0.5  W=1     nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58     $ error amplifier's tail off
XMZ3   midp   pwdn   vss    vss  sky130_fd_pr__nfet_01v8     L=0.15 W=0.42  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output device off; minimum size on midp
XMZ4   midn   pwdn   vss    vss  sky130_fd_pr__nfet_01v8     L=0.15 W=0.42  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output device off; minimum size on midn
XMZ7   vmid   pwdn   vss    vss  sky130_fd_pr__nfet_01v8     L=0.15 W=0.42  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vmid would float

.ends pga_output
