// ----------------------------------------------------------------------------
// pga_decoder.sv     gain code to one-hot enables, power-down drivers
// ----------------------------------------------------------------------------

module pga_decoder (
    input  logic gain0,
    input  logic gain1,
    input  logic pd,
    output logic en1,
    output logic en2,
    output logic en4,
    output logic en8,
    output logic pwdn,
    output logic pwdnb
);

    logic [3:0] decoded;

    // one enable per code, gain1 is the high bit
    assign decoded[0] = ~gain1 & ~gain0;
    assign decoded[1] = ~gain1 &  gain0;
    assign decoded[2] =  gain1 & ~gain0;
    assign decoded[3] =  gain1 &  gain0;

    // Break before make. Each enable rises only once the other three have
    // fallen, because a tap pair that turns on while another still conducts
    // finds its midpoint pulled to vss. The loop through the enables settles,
    // as at most one decoded line is high.
    pga_decoder_gate gate1 (.decoded(decoded[0]), .others({en2, en4, en8}), .enable(en1));
    pga_decoder_gate gate2 (.decoded(decoded[1]), .others({en1, en4, en8}), .enable(en2));
    pga_decoder_gate gate4 (.decoded(decoded[2]), .others({en1, en2, en8}), .enable(en4));
    pga_decoder_gate gate8 (.decoded(decoded[3]), .others({en1, en2, en4}), .enable(en8));

    // Power-down. The enables ignore pd, so that the selected tap switches
    // keep the summing nodes on their strings and no switch gate floats.
    // Each driver sees up to 0.5 pF of power-down gates.
`ifdef SYNTHESIS
    logic pd_inverted;

    sky130_fd_sc_hd__inv_2     pd_inverter  (.A(pd),          .Y(pd_inverted));
    sky130_fd_sc_hd__clkinv_16 pwdn_driver  (.A(pd_inverted), .Y(pwdn));
    sky130_fd_sc_hd__clkinv_16 pwdnb_driver (.A(pd),          .Y(pwdnb));
`else
    assign pwdn  =  pd;
    assign pwdnb = ~pd;
`endif

endmodule
