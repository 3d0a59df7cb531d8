* ----------------------------------------------------------------------------
* pga_bias.spice     constant-gm bias reference with start-up
* ----------------------------------------------------------------------------

.subckt pga_bias vdd vss isrc1 isrc2 isnk1 isnk2 pwdn pwdnb

* ----------------------------------------------------------------------------
* Beta multiplier, 5 uA per branch
* ----------------------------------------------------------------------------

* nmos unit W=10 L=4 lvt. Low-vt and wide so that Vgs + Vsg stays below 1.4 V
* at ss, 1.62 V, -40 C. Long L for output resistance and matching
XM1   ngate ngate vss  vss sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ diode, 1 unit
XM2a  pgate ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 4 units, K = 4
XM2b  pgate ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2c  pgate ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2d  pgate ngate nsrc vss sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 4 x 14.5 um at W=1.41 gives about 14.5 kohm, set for 5 uA at tt
XR1a  nsrc  rmid1 vss sky130_fd_pr__res_high_po W=1.41 L=14.5
XR1b  rmid1 rmid2 vss sky130_fd_pr__res_high_po W=1.41 L=14.5
XR1c  rmid2 rmid3 vss sky130_fd_pr__res_high_po W=1.41 L=14.5
XR1d  rmid3 vss   vss sky130_fd_pr__res_high_po W=1.41 L=14.5

* pmos unit W=20 L=4 lvt. Standard pfet_01v8 needs over 1.1 V of Vsg here
XM3   pgate pgate vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ diode, 1 unit
XM4   ngate pgate vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 1 unit

* ----------------------------------------------------------------------------
* Source outputs, 2 pmos units each for 10 uA
* ----------------------------------------------------------------------------

XMS1a isrc1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS1b isrc1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS2a isrc2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS2b isrc2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Sink outputs, 2 nmos units each for 10 uA
* ----------------------------------------------------------------------------

XMK1a isnk1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK1b isnk1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK2a isnk2 ngate vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMK2b isnk2 ngate vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The pull-up pair is on while running and sets the standing start-up
* current of a few hundred nA. The sense device, one nmos unit, then holds
* startup near vss, so the kick device stays off.
XMU1a startup vss     pull    vdd sky130_fd_pr__pfet_01v8     W=0.55 L=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68  $ weak pull-up, 2 x L=20, W=0.42 fails the ss model check
XMU1b pull    vss     pullen  vdd sky130_fd_pr__pfet_01v8     W=0.55 L=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMU2  startup ngate   vss     vss sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sense, 1 unit
XMU3  pgate   startup vss     vss sky130_fd_pr__nfet_01v8     W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ kick, off when running

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* With both gates at their rails the multiplier rests in its zero-current
* state. When pwdn falls, only the start-up's pull-up lifts startup, so the
* kick device, not a supply ramp, takes it out of that state.
XMZ1  pullen  pwdn    vdd     vdd sky130_fd_pr__pfet_01v8     W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ opens the pull-up; L=0.15 leaks 16 nA hot
XMZ2  startup pwdn    vss     vss sky130_fd_pr__nfet_01v8     W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the kick off
XMZ3  pgate   pwdnb   vdd     vdd sky130_fd_pr__pfet_01v8     W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ p gates to vdd
XMZ4  ngate   pwdn    vss     vss sky130_fd_pr__nfet_01v8     W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ n gates to vss

.ends pga_bias
