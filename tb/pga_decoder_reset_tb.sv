// ----------------------------------------------------------------------------
// pga_decoder_reset_tb.sv     known outputs once the pins settle
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pga_decoder_reset_tb;

    logic       gain0;
    logic       gain1;
    logic       pd;
    logic [3:0] enable;
    logic       pwdn;
    logic       pwdnb;

    int failures = 0;
    int checks   = 0;
    int unknowns = 0;

    pga_decoder dut (
        .gain0 (gain0),
        .gain1 (gain1),
        .pd    (pd),
        .en1   (enable[0]),
        .en2   (enable[1]),
        .en4   (enable[2]),
        .en8   (enable[3]),
        .pwdn  (pwdn),
        .pwdnb (pwdnb)
    );

    // The pins power up unknown (X) or floating (Z), then settle one after
    // another in either order of the code pins, with pd first or last; the
    // outputs are judged only once every pin is known.
    task automatic power_up(input logic start, input logic [1:0] code, input logic power_down,
                            input bit gain1_first, input bit pd_first);
        gain0 = start;
        gain1 = start;
        pd    = start;
        #10;
        if (pd_first) begin
            pd = power_down;
            #3;
        end
        if (gain1_first) begin
            gain1 = code[1];
            #3;
            gain0 = code[0];
        end else begin
            gain0 = code[0];
            #3;
            gain1 = code[1];
        end
        if (!pd_first) begin
            #3;
            pd = power_down;
        end
        #10;
        checks++;
        if ((^{enable, pwdn, pwdnb}) === 1'bx) begin
            unknowns++;
            $display("code %b pd %b after %b start gives unknown enables %b, pwdn %b, pwdnb %b",
                     code, power_down, start, enable, pwdn, pwdnb);
        end else if (enable !== (4'b0001 << code) || pwdn !== power_down || pwdnb !== ~power_down) begin
            failures++;
            $display("code %b pd %b after %b start gives enables %b, pwdn %b, pwdnb %b",
                     code, power_down, start, enable, pwdn, pwdnb);
        end
    endtask

    initial begin
        foreach (enable[i]) begin
            for (int state = 0; state < 2; state++) begin
                for (int order = 0; order < 4; order++) begin
                    power_up(1'bx, 2'(i), state[0], order[0], order[1]);
                    power_up(1'bz, 2'(i), state[0], order[0], order[1]);
                end
            end
        end
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
