// small routed netlist for the netlist_to_spice tests: the interlock and drivers
module pga_decoder (en1, en2, en4, en8, gain0, gain1, pd, pwdn, pwdnb);
 output en1;
 output en2;
 output en4;
 output en8;
 input gain0;
 input gain1;
 input pd;
 output pwdn;
 output pwdnb;
 wire \gate1.decoded ;
 wire \gate1.blocked ;

 sky130_fd_sc_hd__nor2_1 _0_ (.A(gain0), .B(gain1), .Y(\gate1.decoded ));
 sky130_fd_sc_hd__nor2b_1 _1_ (.A(gain1), .B_N(gain0), .Y(\gate2.decoded ));
 sky130_fd_sc_hd__and2b_2 _2_ (.A_N(gain0), .B(gain1), .X(\gate4.decoded ));
 sky130_fd_sc_hd__and2_2 _3_ (.A(gain0), .B(gain1), .X(\gate8.decoded ));
 sky130_fd_sc_hd__or4b_4 \gate1.interlock  (.A(en8), .B(en4), .C(en2), .D_N(\gate1.decoded ), .X(\gate1.blocked ));
 sky130_fd_sc_hd__inv_12 \gate1.driver  (.A(\gate1.blocked ), .Y(en1));
 sky130_fd_sc_hd__or4b_4 \gate2.interlock  (.A(en8), .B(en4), .C(en1), .D_N(\gate2.decoded ), .X(\gate2.blocked ));
 sky130_fd_sc_hd__inv_12 \gate2.driver  (.A(\gate2.blocked ), .Y(en2));
 sky130_fd_sc_hd__or4b_4 \gate4.interlock  (.A(en8), .B(en2), .C(en1), .D_N(\gate4.decoded ), .X(\gate4.blocked ));
 sky130_fd_sc_hd__inv_12 \gate4.driver  (.A(\gate4.blocked ), .Y(en4));
 sky130_fd_sc_hd__or4b_4 \gate8.interlock  (.A(en4), .B(en2), .C(en1), .D_N(\gate8.decoded ), .X(\gate8.blocked ));
 sky130_fd_sc_hd__inv_12 \gate8.driver  (.A(\gate8.blocked ), .Y(en8));
 sky130_fd_sc_hd__inv_2 pd_inverter (.A(pd), .Y(pd_inverted));
 sky130_fd_sc_hd__clkinv_16 pwdn_driver (.A(pd_inverted), .Y(pwdn));
 sky130_fd_sc_hd__clkinv_16 pwdnb_driver (.A(pd), .Y(pwdnb));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
endmodule
