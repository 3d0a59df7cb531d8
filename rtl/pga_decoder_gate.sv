// ----------------------------------------------------------------------------
// pga_decoder_gate.sv     one enable, held low while another is high
// ----------------------------------------------------------------------------

// Synthesis keeps the module whole. Flattened, its interlock terms would be
// dropped as redundant, since they only matter while a code changes.
(* keep_hierarchy *)
module pga_decoder_gate (
    input  logic       decoded,
    input  logic [2:0] others,
    output logic       enable
);

    assign enable = decoded & ~|others;

endmodule
