// ----------------------------------------------------------------------------
// pga_decoder_tb.sv     every code change against a reference model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pga_decoder_tb;

    logic       gain0;
    logic       gain1;
    logic [3:0] enable;

    int failures = 0;
    int checks   = 0;
    int unknowns = 0;

    pga_decoder dut (
        .gain0 (gain0),
        .gain1 (gain1),
        .en1   (enable[0]),
        .en2   (enable[1]),
        .en4   (enable[2]),
        .en8   (enable[3])
    );

    // reference model: gain 2^code, exactly one enable
    function automatic logic [3:0] expected(input logic [1:0] code);
        return 4'b0001 << code;
    endfunction

    task automatic apply_and_check(input logic [1:0] code);
        {gain1, gain0} = code;
        #10;
        checks++;
        if ((^enable) === 1'bx) begin
            unknowns++;
            $display("code %b gives unknown enables %b", code, enable);
        end else if (enable !== expected(code) || !$onehot(enable)) begin
            failures++;
            $display("code %b gives enables %b, expected %b", code, enable, expected(code));
        end
    endtask

    // every ordered pair of codes, the unchanged code included
    initial begin
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                apply_and_check(2'(from));
                apply_and_check(2'(to));
            end
        end
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
