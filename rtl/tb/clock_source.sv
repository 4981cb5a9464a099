// SPDX-License-Identifier: Apache-2.0
// Square clock with cycle jitter, running while enable is high

`timescale 1ns / 1fs
`default_nettype none

module clock_source (
    input  logic enable,
    output logic clk
);

    real    period = 100.0;     // ns
    real    jitter = 0.0;       // peak deviation of each half period, fraction
    real    phase  = 0.0;       // enable to first rising edge, ns
    integer seed   = 1;

    function automatic real half_period();
        real deviation;
        deviation = jitter * ($random(seed) / 2147483648.0);
        return 0.5 * period * (1.0 + deviation);
    endfunction

    initial clk = 1'b0;

    always begin
        wait (enable === 1'b1);
        #(phase);
        while (enable === 1'b1) begin
            clk = 1'b1;
            #(half_period());
            clk = 1'b0;
            #(half_period());
        end
    end

endmodule

`default_nettype wire
