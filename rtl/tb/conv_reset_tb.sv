// SPDX-License-Identifier: Apache-2.0
// Unknown outputs of conv after power-up and after power-down at several phases

`timescale 1ns / 1fs
`default_nettype none

module conv_reset_tb;

    // PD clears every flop asynchronously, through the two-flop synchronizer
    // and the reset buffers, so 10 ns of PD is ample reset time.
    localparam real RESET_TIME = 10.0;
    localparam real SETTLE = 0.0001;

    logic        rings_on = 1'b0, fs_on = 1'b0;
    logic        pd;
    logic        ckp, ckn, fs;
    logic [15:0] code, quiet_code;
    logic        valid, quiet_valid;
    logic        quiet_on = 1'b0;

    clock_source ring_p (.enable(rings_on), .clk(ckp));
    clock_source ring_n (.enable(rings_on), .clk(ckn));
    clock_source sample (.enable(fs_on), .clk(fs));

    conv dut (.ckp(ckp), .ckn(ckn), .fs(fs), .pd(pd), .code(code), .valid(valid));

    // a second copy whose clocks stay low until PD has risen once
    conv quiet (
        .ckp(ckp & quiet_on), .ckn(ckn & quiet_on), .fs(fs & quiet_on), .pd(pd),
        .code(quiet_code), .valid(quiet_valid)
    );

    int unknowns = 0;
    int checks = 0;
    logic watching = 1'b0;

    logic [33:0] outputs;
    assign outputs = {valid, code, quiet_valid, quiet_code};

    function automatic int unknown_bits();
        int count = 0;
        for (int i = 0; i < 34; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        return count;
    endfunction

    task automatic check(input string where);
        int count;
        count = unknown_bits();
        checks++;
        if (count > 0) begin
            unknowns += count;
            $display("%t: %0d unknown outputs %s", $realtime, count, where);
        end
    endtask

    // any output that turns unknown between the sampled checks
    always @(outputs)
        if (watching && unknown_bits() > 0) begin
            unknowns += unknown_bits();
            $display("%t: outputs turned unknown", $realtime);
        end

    // PD high for the reset time and a little more, then low up to the first
    // valid code, checked at every FS edge on the way
    task automatic reset_and_wake(input string name);
        #(RESET_TIME);
        check({"after PD ", name});
        watching = 1'b1;
        repeat (2) begin
            @(posedge fs);
            #(SETTLE);
            check({"in PD ", name});
        end
        #(1234.5);
        pd = 1'b0;
        while (valid !== 1'b1 || quiet_valid !== 1'b1) begin
            @(posedge fs);
            #(SETTLE);
            check({"waking from PD ", name});
        end
        watching = 1'b0;
    endtask

    initial begin
        ring_p.period = 1000.0 / 7.2;
        ring_n.period = 1000.0 / 4.12;
        ring_p.jitter = 0.005;
        ring_n.jitter = 0.005;
        ring_p.seed = 11;
        ring_n.seed = 23;
        sample.period = 50000.0;
        sample.phase  = 777.0;

        // Power-up: the clocks of dut run before PD is known, those of quiet
        // start once PD is high.
        fs_on = 1'b1;
        rings_on = 1'b1;
        #(3000.0);
        pd = 1'b1;
        #(1.0);
        quiet_on = 1'b1;
        reset_and_wake("at power-up");

        // power-down at phases of FS and of the rings
        #(3.0 * sample.period);
        @(posedge fs);
        pd = 1'b1;
        reset_and_wake("on an FS edge");

        #(2.0 * sample.period);
        @(posedge fs);
        #0.001;
        pd = 1'b1;
        reset_and_wake("1 ps after an FS edge");

        #(2.0 * sample.period);
        @(posedge fs);
        #(sample.period - 0.001);
        pd = 1'b1;
        reset_and_wake("1 ps before an FS edge");

        #(2.0 * sample.period);
        @(posedge ckp);
        pd = 1'b1;
        reset_and_wake("on a ring edge");

        #(2.0 * sample.period);
        @(posedge ckn);
        #(0.3 * ring_n.period);
        pd = 1'b1;
        reset_and_wake("between ring edges");

        $display("reset checks: %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

`default_nettype wire
