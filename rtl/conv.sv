// SPDX-License-Identifier: Apache-2.0
// Each ring clocks its own 16-bit Gray counter. Both Gray words are captured on
// every FS rising edge, then decoded at the next one and differenced with the
// sample before, so CODE is the P count minus the N count over one FS period.
// Numbering the FS rising edges after PD falls 1, 2, 3 and so on, the code
// presented at edge k is the window from edge k-2 to edge k-1, so VALID first
// rises at edge 5 with the window from edge 3 to edge 4 and stays high until PD
// rises. An FS edge within a flop's resolution time of the fall of PD may or
// may not count as edge 1.

`default_nettype none

package conv_gray;

    function automatic logic [15:0] to_binary(input logic [15:0] gray);
        logic [15:0] binary;
        binary[15] = gray[15];
        for (int i = 14; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

endpackage


// Reset is asserted at once by pd and released on the second clock edge
module conv_reset_sync (
    input  logic clk,
    input  logic pd,
    output logic rst
);

    logic [1:0] stages;

    always_ff @(posedge clk or posedge pd)
        if (pd)
            stages <= 2'b00;
        else
            stages <= {stages[0], 1'b1};

    assign rst = ~stages[1];

endmodule


module conv_gray_counter (
    input  logic        clk,
    input  logic        pd,
    output logic [15:0] gray
);

    logic        rst;
    logic [15:0] count_next;

    conv_reset_sync sync (.clk(clk), .pd(pd), .rst(rst));

    assign count_next = conv_gray::to_binary(gray) + 16'd1;

    always_ff @(posedge clk or posedge rst)
        if (rst)
            gray <= '0;
        else
            gray <= count_next ^ (count_next >> 1);

endmodule


module conv (
    input  logic        ckp,
    input  logic        ckn,
    input  logic        fs,
    input  logic        pd,
    output logic [15:0] code,
    output logic        valid
);

    logic [15:0] gray_p, gray_n;
    logic        fs_rst;

    // ring domains
    conv_gray_counter counter_p (.clk(ckp), .pd(pd), .gray(gray_p));
    conv_gray_counter counter_n (.clk(ckn), .pd(pd), .gray(gray_n));

    // fs domain
    conv_reset_sync fs_sync (.clk(fs), .pd(pd), .rst(fs_rst));

    logic [15:0] sample_p, sample_n;
    logic [15:0] count_p, count_n;
    logic [15:0] last_p, last_n;
    logic [1:0]  fill;

    // The Gray words cross from the ring domains here. A capture flop that goes
    // metastable holds one bit, so its count is off by at most one, and it has a
    // whole FS period to settle before the decode below reads it.
    assign count_p = conv_gray::to_binary(sample_p);
    assign count_n = conv_gray::to_binary(sample_n);

    always_ff @(posedge fs or posedge fs_rst)
        if (fs_rst) begin
            sample_p <= '0;
            sample_n <= '0;
            last_p   <= '0;
            last_n   <= '0;
            code     <= '0;
            fill     <= '0;
            valid    <= 1'b0;
        end else begin
            sample_p <= gray_p;
            sample_n <= gray_n;
            last_p   <= count_p;
            last_n   <= count_n;
            code     <= (count_p - last_p) - (count_n - last_n);
            valid    <= fill == 2'd2;
            if (fill != 2'd2)
                fill <= fill + 2'd1;
        end

endmodule

`default_nettype wire
