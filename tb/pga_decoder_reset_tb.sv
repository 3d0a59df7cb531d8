// ----------------------------------------------------------------------------
// pga_decoder_reset_tb.sv     known enables once the code pins settle
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pga_decoder_reset_tb;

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

    // The pins power up unknown (X) or floating (Z), then one pin settles
    // ahead of the other; the enables are judged only once both are known.
    task automatic power_up(input logic start, input logic [1:0] code, input bit gain1_first);
        gain0 = start;
        gain1 = start;
        #10;
        if (gain1_first) begin
            gain1 = code[1];
            #3;
            gain0 = code[0];
        end else begin
            gain0 = code[0];
            #3;
            gain1 = code[1];
        end
        #10;
        checks++;
        if ((^enable) === 1'bx) begin
            unknowns++;
            $display("code %b after %b start gives unknown enables %b", code, start, enable);
        end else if (enable !== (4'b0001 << code)) begin
            failures++;
            $display("code %b after %b start gives enables %b", code, start, enable);
        end
    endtask

    initial begin
        foreach (enable[i]) begin
            power_up(1'bx, 2'(i), 1'b0);
            power_up(1'bx, 2'(i), 1'b1);
            power_up(1'bz, 2'(i), 1'b0);
            power_up(1'bz, 2'(i), 1'b1);
        end
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
