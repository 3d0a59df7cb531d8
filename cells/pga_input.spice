* ----------------------------------------------------------------------------
* pga_input.spice     input pair, folded cascode and CMFB1
* ----------------------------------------------------------------------------

.subckt pga_input vdd vss ampp ampn midp midn cm1o cm1i isrc1 isnk1 pwdn pwdnb

* ----------------------------------------------------------------------------
* Bias references
* ----------------------------------------------------------------------------

* n reference, 10 uA from pga_bias
XMNB   isrc1  isrc1  vss    vss  sky130_fd_pr__nfet_01v8     L=5    W=20    nf=2   ad=5.8 as=5.8 pd=41.2 ps=41.2       $ unit n mirror, 10 uA; L=5 as the fold sinks, or they run 3% off
* p reference, 10 uA into pga_bias
XMPB   isnk1  isnk1  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=4    W=32    nf=4   ad=6.96 as=6.96 pd=49.7 ps=49.7     $ unit p mirror, 10 uA

* n cascode gate
XMPL1  vcn    isnk1  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=4    W=32    nf=4   ad=6.96 as=6.96 pd=49.7 ps=49.7     $ 10 uA leg
XMNCB  vcn    vcn    vss    vss  sky130_fd_pr__nfet_01v8     L=2    W=1.8   nf=1   ad=0.522 as=0.522 pd=4.18 ps=4.18   $ 9 x the cascode density, folds at 2 Vov

* p cascode gate
XMNL1  vcp    isrc1  vss    vss  sky130_fd_pr__nfet_01v8     L=5    W=20    nf=2   ad=5.8 as=5.8 pd=41.2 ps=41.2       $ 10 uA leg
XMPCB  vcp    vcp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=1    W=1     nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58     $ weak diode, 2 Vdsat for the sources

* output-stage replica, the keeper's common-mode reference
XMPL2  vref1  isnk1  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=4    W=32    nf=4   ad=6.96 as=6.96 pd=49.7 ps=49.7     $ 10 uA leg
XMNR   vref1  vref1  vss    vss  sky130_fd_pr__nfet_01v8     L=0.5  W=2.5   nf=1   ad=0.725 as=0.725 pd=5.58 ps=5.58   $ 1/16 of the output device

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

* n-well to vdd so that the body effect keeps the pair saturated at low inputs
XMTAIL tailc  isnk1  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=4    W=192   nf=16  ad=31.3 as=31.3 pd=221 ps=221       $ 60 uA tail
* The tail is cascoded because its output conductance, seen from the summing
* nodes through the string, closes a positive common-mode loop around the
* weakly held first-stage outputs.
XMTC   tail   vcp    tailc  vdd  sky130_fd_pr__pfet_01v8_lvt L=0.5  W=48    nf=4   ad=10.4 as=10.4 pd=73.7 ps=73.7     $ tail cascode
XMP1   fold1  ampp   tail   vdd  sky130_fd_pr__pfet_01v8_lvt L=0.5  W=600   nf=32  ad=92.4 as=92.4 pd=647 ps=647       $ 300 um2, near 60% of the offset variance
XMP2   fold2  ampn   tail   vdd  sky130_fd_pr__pfet_01v8_lvt L=0.5  W=600   nf=32  ad=92.4 as=92.4 pd=647 ps=647       $ 300 um2, near 60% of the offset variance

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------

* sinks carry 70 uA, more than the whole tail, so no leg cuts off in a step
XMNS1  fold1  isrc1  vss    vss  sky130_fd_pr__nfet_01v8     L=5    W=140   nf=8   ad=25.4 as=25.4 pd=178 ps=178       $ 70 uA, 700 um2; gm near 1.4 gm1
XMNS2  fold2  isrc1  vss    vss  sky130_fd_pr__nfet_01v8     L=5    W=140   nf=8   ad=25.4 as=25.4 pd=178 ps=178       $ 70 uA, 700 um2; gm near 1.4 gm1
XMNC1  midp   vcn    fold1  vss  sky130_fd_pr__nfet_01v8     L=1    W=32    nf=4   ad=6.96 as=6.96 pd=49.7 ps=49.7     $ 40 uA cascode
XMNC2  midn   vcn    fold2  vss  sky130_fd_pr__nfet_01v8     L=1    W=32    nf=4   ad=6.96 as=6.96 pd=49.7 ps=49.7     $ 40 uA cascode
XMPC1  midp   vcp    ptop1  vdd  sky130_fd_pr__pfet_01v8_lvt L=1    W=64    nf=8   ad=11.6 as=11.6 pd=82.9 ps=82.9     $ 40 uA cascode
XMPC2  midn   vcp    ptop2  vdd  sky130_fd_pr__pfet_01v8_lvt L=1    W=64    nf=8   ad=11.6 as=11.6 pd=82.9 ps=82.9     $ 40 uA cascode

* Each top source is a fixed 23.5 uA, a 12 uA share set by the cm1 line and
* a 1 uA share set by the CMFB1 keeper. CMFB2 in pga_output sinks the cm1
* diode current, so the output common-mode loop runs through both stages
* and their Miller capacitors, as the differential path does.
XMPS1  ptop1  isnk1  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=4    W=74    nf=6   ad=14.3 as=14.3 pd=101 ps=101       $ 23.5 uA fixed; the sinks run 5% light at their low Vds
XMPS2  ptop2  isnk1  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=4    W=74    nf=6   ad=14.3 as=14.3 pd=101 ps=101       $ 23.5 uA fixed; the sinks run 5% light at their low Vds
XMPX1  ptop1  cm1i   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=3    W=12    nf=1   ad=3.48 as=3.48 pd=24.6 ps=24.6     $ 12 uA set by the cm1 line; 36 um2, more slows cm1
XMPX2  ptop2  cm1i   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=3    W=12    nf=1   ad=3.48 as=3.48 pd=24.6 ps=24.6     $ 12 uA set by the cm1 line; 36 um2, more slows cm1
XMPK1  ptop1  ck     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=4    W=2     nf=1   ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 1 uA keeper share
XMPK2  ptop2  ck     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=4    W=2     nf=1   ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 1 uA keeper share

* cm1 line diode; CMFB2 sinks its current through port cm1o
XMPD   cm1o   cm1o   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=3    W=12    nf=1   ad=3.48 as=3.48 pd=24.6 ps=24.6     $ 12 uA, 1:1 to each steered source, same L

* ----------------------------------------------------------------------------
* CMFB1
* ----------------------------------------------------------------------------

* Two pairs compare midp and midn with the replica without loading them.
* The keeper is kept weak on purpose: it holds the first stage's common mode
* near the replica whenever the cm1 line is open or CMFB2 is out of range,
* and it leaves the output loop in charge otherwise.
XMT1   ct1    isrc1  vss    vss  sky130_fd_pr__nfet_01v8     L=5    W=4     nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 2 uA tail
XMT2   ct2    isrc1  vss    vss  sky130_fd_pr__nfet_01v8     L=5    W=4     nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 2 uA tail
XMC1A  vdd    midp   ct1    vss  sky130_fd_pr__nfet_01v8_lvt L=0.5  W=8     nf=1   ad=2.32 as=2.32 pd=16.6 ps=16.6     $ lvt for headroom under midp
XMC1B  ck     vref1  ct1    vss  sky130_fd_pr__nfet_01v8_lvt L=0.5  W=8     nf=1   ad=2.32 as=2.32 pd=16.6 ps=16.6
XMC2A  vdd    midn   ct2    vss  sky130_fd_pr__nfet_01v8_lvt L=0.5  W=8     nf=1   ad=2.32 as=2.32 pd=16.6 ps=16.6
XMC2B  ck     vref1  ct2    vss  sky130_fd_pr__nfet_01v8_lvt L=0.5  W=8     nf=1   ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPKD  ck     ck     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt L=4    W=4     nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 2 uA keeper diode

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* Both references are clamped, so that no mirror runs on the charge left on
* its gate. Every other gate here then rests on its own diode (vcn, vcp,
* vref1, ck, cm1) or on midp and midn, which pga_output holds.
XMZ1   isnk1  pwdnb  vdd    vdd  sky130_fd_pr__pfet_01v8     L=0.5  W=1     nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58     $ p reference to vdd
XMZ2   isrc1  pwdn   vss    vss  sky130_fd_pr__nfet_01v8     L=0.5  W=1     nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58     $ n reference to vss

.ends pga_input
