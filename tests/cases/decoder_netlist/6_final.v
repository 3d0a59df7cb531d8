// small routed netlist for the netlist_to_spice tests: one inverter an enable
module pga_decoder (gain0, gain1, en1, en2, en4, en8);
 input gain0;
 input gain1;
 output en1;
 output en2;
 output en4;
 output en8;

 sky130_fd_sc_hd__inv_1 _0_ (.A(gain0), .Y(en1));
 sky130_fd_sc_hd__inv_1 _1_ (.A(gain1), .Y(en2));
 sky130_fd_sc_hd__buf_1 _2_ (.A(gain0), .X(en4));
 sky130_fd_sc_hd__buf_1 _3_ (.A(gain1), .X(en8));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
endmodule
