// SPDX-License-Identifier: Apache-2.0
// Reference model of conv, which counts the ring edges of each FS window and
// finds the window on which VALID must first rise

`timescale 1ns / 1fs
`default_nettype none

module conv_model (
    input logic        ckp,
    input logic        ckn,
    input logic        fs,
    input logic        pd,
    input logic [15:0] code,
    input logic        valid,
    input logic [15:0] gray_p,
    input logic [15:0] gray_n,
    input int          blanking
);

    // Outputs are read 100 fs after each FS edge, off the whole-picosecond
    // grid on which the stimulus places its PD edges.
    localparam real SETTLE = 0.0001;

    // FS edge that presents the first valid code when both counters leave
    // reset before edge 1 or 2
    localparam int FIRST_VALID_EDGE = 5;

    longint  edges_p = 0, edges_n = 0;
    realtime last_p = -1.0, last_n = -1.0, last_fs = -1.0, last_fall = -1.0;

    // History of the last three FS edges, index 0 the latest. A ring edge at
    // the same instant as an FS edge may land in either window, because the RTL
    // has no flop timing and only such coincident edges race, so ties counts
    // them and a window's code may be off by one for each tie on its two
    // bounds. Edges a picosecond apart are counted exactly.
    longint  snap_p [3];
    longint  snap_n [3];
    int      ties   [3];
    logic    wrap_p [3];
    logic    wrap_n [3];
    realtime fs_times [3];

    // An FS edge at the instant PD falls may or may not count as edge 1, as
    // conv's own header allows, so VALID may then first rise one edge later.
    int      edge_number = 0;       // FS edges since PD fell
    logic    tied_start = 1'b0;
    logic    valid_seen = 1'b0;
    logic    first_checked = 1'b0;

    // Each counter leaves reset on the second ring edge after PD falls. A ring
    // edge at the instant PD falls may or may not count, so the release comes
    // on the second or the third edge, and a release at the instant of an FS
    // edge may or may not be taken by it. early and late bound both choices.
    int      ring_edges_p = 0, ring_edges_n = 0;
    logic    ring_tied_p = 1'b0, ring_tied_n = 1'b0;
    realtime second_p, third_p, second_n, third_n;
    int      release_edge_early = 0, release_edge_late = 0;
    realtime released_at;

    // results
    int      mismatched_codes = 0;
    int      wrong_first_windows = 0;
    int      corrupted_windows = 0;
    int      windows_checked = 0;
    int      tied_windows = 0;
    int      pd_events = 0;
    int      late_firsts = 0;
    int      wrap_windows_p = 0, wrap_windows_n = 0, wrap_windows_both = 0;
    longint  most_edges = 0;

    function automatic int failures();
        return mismatched_codes + wrong_first_windows + corrupted_windows;
    endfunction

    initial
        for (int i = 0; i < 3; i++) begin
            snap_p[i] = 0;
            snap_n[i] = 0;
            ties[i]   = 0;
            wrap_p[i] = 1'b0;
            wrap_n[i] = 1'b0;
            fs_times[i] = -1.0;
        end

    // ring edges
    always @(posedge ckp) begin
        edges_p++;
        last_p = $realtime;
        if ($realtime == last_fs)
            ties[0]++;
        if (pd === 1'b0)
            count_ring_edge(1'b1);
    end

    always @(posedge ckn) begin
        edges_n++;
        last_n = $realtime;
        if ($realtime == last_fs)
            ties[0]++;
        if (pd === 1'b0)
            count_ring_edge(1'b0);
    end

    task automatic count_ring_edge(input logic side);
        if (side) begin
            ring_edges_p++;
            if (ring_edges_p == 1 && $realtime == last_fall)
                ring_tied_p = 1'b1;
            if (ring_edges_p == 2)
                second_p = $realtime;
            if (ring_edges_p == 3)
                third_p = $realtime;
        end else begin
            ring_edges_n++;
            if (ring_edges_n == 1 && $realtime == last_fall)
                ring_tied_n = 1'b1;
            if (ring_edges_n == 2)
                second_n = $realtime;
            if (ring_edges_n == 3)
                third_n = $realtime;
        end
    endtask

    // counter wraps, for the summary only
    logic [15:0] previous_p = '0, previous_n = '0;

    always @(gray_p) begin
        if (previous_p === 16'h8000 && gray_p === 16'h0000 && pd === 1'b0)
            wrap_p[0] = 1'b1;
        previous_p = gray_p;
    end

    always @(gray_n) begin
        if (previous_n === 16'h8000 && gray_n === 16'h0000 && pd === 1'b0)
            wrap_n[0] = 1'b1;
        previous_n = gray_n;
    end

    // power-down
    always @(posedge pd) begin
        pd_events++;
        edge_number = 0;
        tied_start  = 1'b0;
        valid_seen  = 1'b0;
        first_checked = 1'b0;
        ring_edges_p = 0;
        ring_edges_n = 0;
        ring_tied_p = 1'b0;
        ring_tied_n = 1'b0;
        release_edge_early = 0;
        release_edge_late  = 0;
        #(SETTLE);
        if (valid !== 1'b0)
            corrupted_windows++;
    end

    always @(negedge pd) begin
        last_fall = $realtime;
        if ($realtime == last_fs) begin
            edge_number = 1;
            tied_start  = 1'b1;
        end
        if ($realtime == last_p) begin
            ring_edges_p = 1;
            ring_tied_p  = 1'b1;
        end
        if ($realtime == last_n) begin
            ring_edges_n = 1;
            ring_tied_n  = 1'b1;
        end
    end

    // FS edge number of the first edge after both releases, or 0 while one is
    // still to come
    function automatic int release_edge(input realtime at, input logic late);
        realtime release_p, release_n;
        if (ring_edges_p < 2 + (late && ring_tied_p) || ring_edges_n < 2 + (late && ring_tied_n))
            return 0;
        release_p = late && ring_tied_p ? third_p : second_p;
        release_n = late && ring_tied_n ? third_n : second_n;
        if (late ? (release_p < at && release_n < at) : (release_p <= at && release_n <= at)) begin
            if (!late)
                released_at = release_p > release_n ? release_p : release_n;
            return edge_number;
        end
        return 0;
    endfunction

    // FS edges
    always @(posedge fs) begin : sample
        logic    must_be_low, must_be_high;
        longint  count_p, count_n;
        int      allowed, error, first_early, first_late;
        logic    [15:0] expected;
        realtime at;

        for (int i = 2; i > 0; i--) begin
            snap_p[i] = snap_p[i - 1];
            snap_n[i] = snap_n[i - 1];
            ties[i]   = ties[i - 1];
            wrap_p[i] = wrap_p[i - 1];
            wrap_n[i] = wrap_n[i - 1];
            fs_times[i] = fs_times[i - 1];
        end
        fs_times[0] = $realtime;
        snap_p[0] = edges_p;
        snap_n[0] = edges_n;
        ties[0]   = ($realtime == last_p) + ($realtime == last_n);
        wrap_p[0] = 1'b0;
        wrap_n[0] = 1'b0;
        last_fs   = $realtime;
        at        = $realtime;

        if (pd === 1'b0) begin
            edge_number++;
            if ($realtime == last_fall)
                tied_start = 1'b1;
        end

        // window from edge k-2 to edge k-1
        count_p  = snap_p[1] - snap_p[2];
        count_n  = snap_n[1] - snap_n[2];
        expected = 16'(count_p - count_n);
        allowed  = ties[1] + ties[2];

        #(SETTLE);

        if (pd !== 1'b0) begin
            if (valid !== 1'b0)
                corrupted_windows++;
        end else begin
            // ring edges at this instant are all counted by now
            if (release_edge_early == 0)
                release_edge_early = release_edge(at, 1'b0);
            if (release_edge_late == 0)
                release_edge_late = release_edge(at, 1'b1);

            // a release seen at edge j gives the code at edge j+3
            first_early = FIRST_VALID_EDGE + blanking;
            if (release_edge_early + 3 + blanking > first_early)
                first_early = release_edge_early + 3 + blanking;
            first_late = FIRST_VALID_EDGE + tied_start + blanking;
            if (release_edge_late + 3 + blanking > first_late)
                first_late = release_edge_late + 3 + blanking;

            must_be_low  = release_edge_early == 0 || edge_number < first_early;
            must_be_high = release_edge_late != 0 && edge_number >= first_late;

            if (valid === 1'b1 && must_be_low) begin
                corrupted_windows++;
            end else if (valid !== 1'b1 && must_be_high && valid_seen) begin
                mismatched_codes++;
                $display("%t %m: VALID dropped at edge %0d", $realtime, edge_number);
            end

            if (!first_checked && (valid === 1'b1 || must_be_high)) begin
                first_checked = 1'b1;
                if (valid !== 1'b1 || must_be_low) begin
                    wrong_first_windows++;
                    $display("%t %m: VALID first %s at edge %0d, release at edge %0d to %0d", $realtime,
                             valid === 1'b1 ? "high" : "still low", edge_number,
                             release_edge_early, release_edge_late);
                end else if (fs_times[2] < released_at) begin
                    wrong_first_windows++;
                    $display("%t %m: first valid window starts before a counter leaves reset", $realtime);
                end else if (edge_number > FIRST_VALID_EDGE + tied_start + blanking) begin
                    late_firsts++;
                end
            end

            if (valid === 1'b1) begin
                valid_seen = 1'b1;
                if (!must_be_low) begin
                    windows_checked++;
                    if (allowed > 0)
                        tied_windows++;
                    if (count_p > most_edges)
                        most_edges = count_p;
                    if (count_n > most_edges)
                        most_edges = count_n;
                    if (wrap_p[2] && wrap_n[2])
                        wrap_windows_both++;
                    if (wrap_p[2])
                        wrap_windows_p++;
                    if (wrap_n[2])
                        wrap_windows_n++;
                end
                // Every code under VALID is checked, so one whose window began
                // before a counter left reset shows its missing edges here.
                error = $signed(code - expected);
                if ($isunknown(code) || (error > allowed || error < -allowed)) begin
                    mismatched_codes++;
                    $display("%t %m: edge %0d code %0d, counted %0d - %0d = %0d", $realtime,
                             edge_number, $signed(code), count_p, count_n, $signed(expected));
                end
            end
        end
    end

    task automatic report(input string name);
        $display("%s: windows checked: %0d (%0d with an edge tied to an FS edge)",
                 name, windows_checked, tied_windows);
        $display("%s: first valid codes held back by a late ring: %0d", name, late_firsts);
        $display("%s: most ring edges in one window: %0d", name, most_edges);
        $display("%s: PD events: %0d", name, pd_events);
        $display("%s: windows holding a wrap: %0d of P, %0d of N, %0d of both",
                 name, wrap_windows_p, wrap_windows_n, wrap_windows_both);
        $display("%s: mismatched or missing codes: %0d, wrong first windows: %0d, corrupted valid windows: %0d",
                 name, mismatched_codes, wrong_first_windows, corrupted_windows);
    endtask

endmodule

`default_nettype wire
