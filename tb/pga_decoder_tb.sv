// ----------------------------------------------------------------------------
// pga_decoder_tb.sv     every code change against a reference model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pga_decoder_tb;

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

    // reference model: gain 2^code, exactly one enable, pd ignored
    function automatic logic [3:0] expected(input logic [1:0] code);
        return 4'b0001 << code;
    endfunction

    task automatic apply_and_check(input logic [1:0] code, input logic power_down);
        {gain1, gain0} = code;
        pd = power_down;
        #10;
        checks++;
        if ((^{enable, pwdn, pwdnb}) === 1'bx) begin
            unknowns++;
            $display("code %b pd %b gives unknown enables %b, pwdn %b, pwdnb %b",
                     code, power_down, enable, pwdn, pwdnb);
        end else if (enable !== expected(code) || !$onehot(enable)) begin
            failures++;
            $display("code %b pd %b gives enables %b, expected %b", code, power_down, enable, expected(code));
        end else if (pwdn !== power_down || pwdnb !== ~power_down) begin
            failures++;
            $display("pd %b gives pwdn %b, pwdnb %b", power_down, pwdn, pwdnb);
        end
    endtask

    // Break before make, watched at every change of the enables. Two high
    // at once is an overlap. A rise must come strictly after a fall caused
    // by the same code change, and nothing may move the enables but a code
    // change (pd included).
    logic [3:0] previous  = 'x;
    realtime    last_code = 0;
    realtime    last_fall = -1;
    int         rises     = 0;

    always @(gain0 or gain1)
        last_code = $realtime;

    always @(enable) begin
        if ((^{enable, previous}) !== 1'bx) begin
            if ($realtime - last_code > 2) begin
                failures++;
                $display("%t: enables %b change with no code change", $realtime, enable);
            end
            if ($countones(enable) > 1) begin
                failures++;
                $display("%t: enables %b overlap", $realtime, enable);
            end
            if (enable & ~previous) begin
                rises++;
                if ((previous & ~enable) || last_fall < last_code || $realtime <= last_fall) begin
                    failures++;
                    $display("%t: enables %b rise from %b with no dead time", $realtime, enable, previous);
                end
            end
            if (previous & ~enable)
                last_fall = $realtime;
        end
        previous = enable;
    end

    // every ordered pair of codes, the unchanged code included, in both
    // states of pd and across a change of pd
    initial begin
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                for (int state = 0; state < 4; state++) begin
                    apply_and_check(2'(from), state[1]);
                    apply_and_check(2'(to), state[0]);
                end
            end
        end

        // a code change is a rise of one enable
        checks++;
        if (rises < 12 * 4) begin
            failures++;
            $display("%0d enable rises seen, expected at least %0d", rises, 12 * 4);
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
