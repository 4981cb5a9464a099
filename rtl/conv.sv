// SPDX-License-Identifier: Apache-2.0
// Each ring clocks its own 16-bit Gray counter, which leaves reset on the second
// ring edge after PD falls. Both Gray words are captured on every FS rising edge,
// decoded at the next one and differenced with the sample before, so CODE is the
// P count minus the N count over one FS period. VALID rises with the first window
// that starts after both counter releases have passed two FS flops and BLANKING
// further windows, and it stays high until PD rises. Numbering the FS rising edges
// from 1 after PD falls, with edge j the first after the later release, that is
// the window from edge max(j+1, 3) + BLANKING to the next, presented one edge after
// it ends (an edge within a flop's resolution time of PD falling or of a release
// may or may not count).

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


// two-flop synchronizer, cleared at once by pd
module conv_sync (
    input  logic clk,
    input  logic pd,
    input  logic d,
    output logic q
);

    logic [1:0] stages;

    always_ff @(posedge clk or posedge pd)
        if (pd)
            stages <= 2'b00;
        else
            stages <= {stages[0], d};

    assign q = stages[1];

endmodule


module conv_gray_counter (
    input  logic        clk,
    input  logic        pd,
    output logic [15:0] gray,
    output logic        released
);

    logic        rst;
    logic [15:0] count_next;

    conv_sync sync (.clk(clk), .pd(pd), .d(1'b1), .q(released));
    assign rst = ~released;

    assign count_next = conv_gray::to_binary(gray) + 16'd1;

    always_ff @(posedge clk or posedge rst)
        if (rst)
            gray <= '0;
        else
            gray <= count_next ^ (count_next >> 1);

endmodule


module conv #(
    // No blanking is needed by default, because the first valid window already
    // starts at least one FS period after the later release and two after PD
    // falls (100 us at 20 kHz), which is past a 40 us wake.
    parameter int BLANKING = 0
) (
    input  logic        ckp,
    input  logic        ckn,
    input  logic        fs,
    input  logic        pd,
    output logic [15:0] code,
    output logic        valid
);

    localparam int BLANK_BITS = $clog2(BLANKING + 2);
    localparam logic [BLANK_BITS - 1:0] BLANK_LAST = BLANK_BITS'(BLANKING);

    logic [15:0] gray_p, gray_n;
    logic        released_p, released_n;

    // ring domains
    conv_gray_counter counter_p (.clk(ckp), .pd(pd), .gray(gray_p), .released(released_p));
    conv_gray_counter counter_n (.clk(ckn), .pd(pd), .gray(gray_n), .released(released_n));

    // fs domain
    logic fs_run, fs_rst, started_p, started_n;

    conv_sync fs_sync (.clk(fs), .pd(pd), .d(1'b1), .q(fs_run));
    assign fs_rst = ~fs_run;
    conv_sync start_p_sync (.clk(fs), .pd(pd), .d(released_p), .q(started_p));
    conv_sync start_n_sync (.clk(fs), .pd(pd), .d(released_n), .q(started_n));

    logic [15:0] sample_p, sample_n;
    logic [15:0] count_p, count_n;
    logic [15:0] last_p, last_n;
    logic        primed, whole;
    logic [BLANK_BITS - 1:0] blanked;

    // The Gray words cross from the ring domains here. A capture flop that goes
    // metastable holds one bit, so its count is off by at most one, and it has a
    // whole FS period to settle before the decode below reads it.
    assign count_p = conv_gray::to_binary(sample_p);
    assign count_n = conv_gray::to_binary(sample_n);

    // A release seen here passed the first flop at least one FS edge ago, so
    // the sample now going into last was taken after both counters started.
    // primed keeps out the reset value that last takes on the first edge.
    always_ff @(posedge fs or posedge fs_rst)
        if (fs_rst) begin
            sample_p <= '0;
            sample_n <= '0;
            last_p   <= '0;
            last_n   <= '0;
            code     <= '0;
            primed   <= 1'b0;
            whole    <= 1'b0;
            blanked  <= '0;
            valid    <= 1'b0;
        end else begin
            sample_p <= gray_p;
            sample_n <= gray_n;
            last_p   <= count_p;
            last_n   <= count_n;
            code     <= (count_p - last_p) - (count_n - last_n);
            primed   <= 1'b1;
            whole    <= primed & started_p & started_n;
            valid    <= whole && blanked == BLANK_LAST;
            if (whole && blanked != BLANK_LAST)
                blanked <= blanked + 1'b1;
        end

endmodule

`default_nettype wire
