// ----------------------------------------------------------------------------
// pga_decoder_gate.sv     one enable, held low while another is high
// ----------------------------------------------------------------------------

// The interlock gate and the final driver are kit cells in synthesis. Left
// to the flow, the resizer buffers each enable after its gate, so the other
// gates sense it one buffer early and the dead time loses that delay. The
// driver is an inverter, which the resizer does not remove, and is sized so
// that the enable needs no buffer.
module pga_decoder_gate (
    input  logic       decoded,
    input  logic [2:0] others,
    output logic       enable
);

`ifdef SYNTHESIS

    logic blocked;

    // X = A | B | C | ~D_N
    sky130_fd_sc_hd__or4b_2 interlock (
        .A   (others[0]),
        .B   (others[1]),
        .C   (others[2]),
        .D_N (decoded),
        .X   (blocked)
    );

    // 0.2 pF of switch gates and the three other interlock gates
    sky130_fd_sc_hd__inv_12 driver (
        .A (blocked),
        .Y (enable)
    );

`else

    timeunit 1ns;
    timeprecision 1ps;

    logic blocked;

    // Unit delays give the interlock's events their order in simulation, so
    // that the benches see the dead time.
    assign #0.2 blocked = ~decoded | (|others);
    assign #0.1 enable  = ~blocked;

`endif

endmodule
