* ----------------------------------------------------------------------------
* pga_decoder.spice     two-bit gain code to one-hot enables
* ----------------------------------------------------------------------------

.subckt pga_decoder vdd vss gain0 gain1 en1 en2 en4 en8

* code complements
Xinv0 gain0 vss vss vdd vdd gain0_b sky130_fd_sc_hd__inv_1    $ gain0 complement for codes 01 and 11
Xinv1 gain1 vss vss vdd vdd gain1_b sky130_fd_sc_hd__inv_1    $ gain1 complement for codes 10 and 11

* one-hot enables
Xnor1 gain1   gain0   vss vss vdd vdd en1 sky130_fd_sc_hd__nor2_1    $ code 00
Xnor2 gain1   gain0_b vss vss vdd vdd en2 sky130_fd_sc_hd__nor2_1    $ code 01
Xnor4 gain1_b gain0   vss vss vdd vdd en4 sky130_fd_sc_hd__nor2_1    $ code 10
Xnor8 gain1_b gain0_b vss vss vdd vdd en8 sky130_fd_sc_hd__nor2_1    $ code 11

* wire estimates
Cw_gain0   gain0   vss 2f    $ wire estimate, drop once drawn
Cw_gain1   gain1   vss 2f    $ wire estimate, drop once drawn
Cw_gain0_b gain0_b vss 1f    $ wire estimate, drop once drawn
Cw_gain1_b gain1_b vss 1f    $ wire estimate, drop once drawn
Cw_en1     en1     vss 5f    $ wire estimate, drop once drawn
Cw_en2     en2     vss 5f    $ wire estimate, drop once drawn
Cw_en4     en4     vss 5f    $ wire estimate, drop once drawn
Cw_en8     en8     vss 5f    $ wire estimate, drop once drawn

.ends pga_decoder
