* ----------------------------------------------------------------------------
* pga_comp.spice     Miller and negative-Miller compensation
* ----------------------------------------------------------------------------

* Units are 10 um x 10 um cap_mim_m3_1 (about 0.21 pF each), so that the
* Cc and Cnm pairs can be drawn common-centroid from one array.

.subckt pga_comp vss midp midn outp outn

* ----------------------------------------------------------------------------
* Miller capacitor with nulling resistor, each side
* ----------------------------------------------------------------------------

* Rz above 1/gm2 puts the zero in the left half plane near the crossover.
* Above the output pole the Cc branch adds Cc (1 - gm2 Rz Cc / CL) to midp,
* so Rz is kept low enough that gm2 Rz Cc / CL stays near 1 at fast, cold
* and high-R crossings, where gm2 and Rz are both at their highest. At L=4
* the net capacitance read -167 fF there.
XRZP   outp zp vss sky130_fd_pr__res_high_po W=1.41 L=2.5
XRZN   outn zn vss sky130_fd_pr__res_high_po W=1.41 L=2.5

* Cc is 10 units (about 2.1 pF) a side. With 11 the drawn core's wiring
* left the unity-gain frequency at 25.2 MHz at ss_cold, 0.7% above its
* limit; 10 gives 27.5 MHz there, and the margins lose about 1 degree.

XCCP1  midp zp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCP2  midp zp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCP3  midp zp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCP4  midp zp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCP5  midp zp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCP6  midp zp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCP7  midp zp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCP8  midp zp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCP9  midp zp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCP10 midp zp sky130_fd_pr__cap_mim_m3_1 W=10 L=10

XCCN1  midn zn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCN2  midn zn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCN3  midn zn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCN4  midn zn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCN5  midn zn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCN6  midn zn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCN7  midn zn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCN8  midn zn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCN9  midn zn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCN10 midn zn sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* ----------------------------------------------------------------------------
* Negative-Miller pair, cross-coupled
* ----------------------------------------------------------------------------

* one unit a side, near the output pair's own Cgd, so that the net
* capacitance at midp and midn stays positive
XCNP   midp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCNN   midn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10

.ends pga_comp
