* ----------------------------------------------------------------------------
* nmc_core.spice     small core netlist for the Cc and Cnm finder
* ----------------------------------------------------------------------------

* Written by hand in the form of the drawn core's extracted netlist: two Cc
* units a side behind the nulling node, one Cnm unit a side, a CMFB2 sense
* unit and a dummy, none of which is a transistor.

.subckt pga_core vdd vss ampp ampn outp outn senp senn cm1o cm1i isrc1 isrc2 isnk1 isnk2 midp midn
X1 midn xcomp_zn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 midp xcomp_zp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 midp xcomp_zp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 midn outp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 xoutput_vcms senp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 midn xcomp_zn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 midp outn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 outp xcomp_zp sky130_fd_pr__res_high_po w=1.41 l=2.5
Cw1 midp outn 3.6e-15
.ends

.subckt pga_ladder vss inp inn outp outn ampp ampn en1 en2 en4 en8
XCL0p midp inp sky130_fd_pr__cap_mim_m3_1 w=27.14 l=27.14
.ends
