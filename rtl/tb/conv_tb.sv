// SPDX-License-Identifier: Apache-2.0
// Self-checking bench of conv against conv_model

`timescale 1ns / 1fs
`default_nettype none

module conv_tb;

    logic        fs_on = 1'b0, ring_p_on = 1'b0, ring_n_on = 1'b0;
    logic        pd;
    logic        ckp, ckn, fs;
    logic [15:0] code;
    logic        valid;

    clock_source ring_p (.enable(ring_p_on), .clk(ckp));
    clock_source ring_n (.enable(ring_n_on), .clk(ckn));
    clock_source sample (.enable(fs_on), .clk(fs));

    logic [15:0] blanked_code;
    logic        blanked_valid;

    conv dut (.ckp(ckp), .ckn(ckn), .fs(fs), .pd(pd), .code(code), .valid(valid));

    conv_model model (
        .ckp(ckp), .ckn(ckn), .fs(fs), .pd(pd), .code(code), .valid(valid),
        .gray_p(dut.gray_p), .gray_n(dut.gray_n), .blanking(dut.BLANKING)
    );

    // a second copy with blanking, on the same clocks
    localparam int BLANKING = 2;

    conv #(.BLANKING(BLANKING)) blanked (
        .ckp(ckp), .ckn(ckn), .fs(fs), .pd(pd), .code(blanked_code), .valid(blanked_valid)
    );

    conv_model blanked_model (
        .ckp(ckp), .ckn(ckn), .fs(fs), .pd(pd), .code(blanked_code), .valid(blanked_valid),
        .gray_p(blanked.gray_p), .gray_n(blanked.gray_n), .blanking(BLANKING)
    );

    integer seed = 20261;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    function automatic int pick(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // PD phases
    localparam int RANDOM     = 0;
    localparam int AT_FS      = 1;
    localparam int BEFORE_FS  = 2;
    localparam int AFTER_FS   = 3;
    localparam int AT_CKP     = 4;
    localparam int AT_CKN     = 5;
    localparam int AFTER_CKP  = 6;
    localparam int PHASES     = 7;

    // Rings that stop in power-down give no edge to wait for, so PD falls on
    // them at an FS phase instead.
    logic gated = 1'b0;

    // extra start delay of a gated ring, ns
    real  delay_p = 0.0, delay_n = 0.0;

    task automatic wait_phase(input int phase);
        if (gated && pd && phase >= AT_CKP)
            phase = AFTER_FS;
        case (phase)
            AT_FS:     @(posedge fs);
            BEFORE_FS: begin @(posedge fs); #(sample.period - 0.001); end
            AFTER_FS:  begin @(posedge fs); #0.001; end
            AT_CKP:    @(posedge ckp);
            AT_CKN:    @(posedge ckn);
            AFTER_CKP: begin @(posedge ckp); #0.001; end
            default:   #(uniform(0.0, sample.period));
        endcase
    endtask

    task automatic set_ring(input logic side, input real mhz, input real jitter, input real phase);
        if (side) begin
            ring_p.period = 1000.0 / mhz;
            ring_p.jitter = jitter;
            ring_p.phase  = phase;
        end else begin
            ring_n.period = 1000.0 / mhz;
            ring_n.jitter = jitter;
            ring_n.phase  = phase;
        end
    endtask

    // Power down with every clock stopped, then set FS and both rings
    task automatic power_down_and_set(input real fs_khz, input real mhz_p, input real mhz_n,
                                      input real jitter, input logic gate_rings);
        pd = 1'b1;
        fs_on = 1'b0;
        ring_p_on = 1'b0;
        ring_n_on = 1'b0;
        #(2000.0);

        gated = gate_rings;
        sample.period = 1.0e6 / fs_khz;
        sample.phase = uniform(0.0, 100.0);
        set_ring(1'b1, mhz_p, jitter, uniform(0.0, 1000.0 / mhz_p));
        set_ring(1'b0, mhz_n, jitter, uniform(0.0, 1000.0 / mhz_n));
    endtask

    // One scenario: clocks set, then power-down pulses at chosen phases, each
    // followed by a run of FS periods.
    task automatic run(input string name, input real fs_khz, input real mhz_p, input real mhz_n,
                       input real jitter, input logic gate_rings, input int segments,
                       input int min_periods, input int max_periods);
        int  periods;
        real start_p, start_n;

        power_down_and_set(fs_khz, mhz_p, mhz_n, jitter, gate_rings);
        $display("%s: FS %0.3f kHz, rings %0.3f and %0.3f MHz, jitter %0.1f%%, %s rings, %0d pulses",
                 name, fs_khz, mhz_p, mhz_n, 100.0 * jitter, gate_rings ? "gated" : "free", segments);
        fs_on = 1'b1;
        if (!gate_rings) begin
            ring_p_on = 1'b1;
            ring_n_on = 1'b1;
        end

        for (int segment = 0; segment < segments; segment++) begin
            // power-down of a few ns up to two FS periods
            if (pick(3) == 0)
                #(uniform(1.0, 50.0));
            else
                #(uniform(0.0, 2.0 * sample.period));
            wait_phase(pick(PHASES));
            pd = 1'b0;

            // gated rings start up to 2 us after PD falls, unless delayed
            if (gate_rings) begin
                start_p = delay_p > 0.0 ? delay_p : uniform(0.0, 2000.0);
                start_n = delay_n > 0.0 ? delay_n : uniform(0.0, 2000.0);
                fork
                    begin #(start_p); ring_p_on = 1'b1; end
                    begin #(start_n); ring_n_on = 1'b1; end
                join
            end

            // a quarter of the runs end before the first valid code
            if (segments > 1 && pick(4) == 0)
                periods = pick(5);
            else
                periods = min_periods + pick(max_periods - min_periods + 1);
            #(periods * sample.period + uniform(0.0, sample.period));
            wait_phase(pick(PHASES));
            pd = 1'b1;

            if (gate_rings) begin
                ring_p_on = 1'b0;
                ring_n_on = 1'b0;
            end
        end

        #(2.0 * sample.period);
    endtask

    // One gated ring starts late, as the N ring does at +1.2 uA, so VALID must
    // wait for its counter. Each pulse draws its delay from low to high.
    task automatic run_late(input string name, input real fs_khz, input real mhz_p, input real mhz_n,
                            input logic late_side, input real low, input real high, input int segments);
        for (int segment = 0; segment < segments; segment++) begin
            if (late_side)
                delay_p = uniform(low, high);
            else
                delay_n = uniform(low, high);
            run($sformatf("%s, pulse %0d, %s ring %0.1f us late", name, segment, late_side ? "P" : "N",
                          (late_side ? delay_p : delay_n) / 1000.0),
                fs_khz, mhz_p, mhz_n, 0.005, 1'b1, 1, 8, 12);
        end
        delay_p = 0.0;
        delay_n = 0.0;
    endtask

    // Coincident edges: rings locked to FS with no jitter, edges on the FS
    // edges or one picosecond off them.
    task automatic run_locked(input string name, input real fs_khz, input real mhz_p, input real mhz_n,
                              input real offset_p, input real offset_n, input int segments);
        pd = 1'b1;
        fs_on = 1'b0;
        ring_p_on = 1'b0;
        ring_n_on = 1'b0;
        #(2000.0);

        gated = 1'b0;
        sample.period = 1.0e6 / fs_khz;
        sample.phase = 0.0;
        set_ring(1'b1, mhz_p, 0.0, offset_p);
        set_ring(1'b0, mhz_n, 0.0, offset_n);
        $display("%s: FS %0.3f kHz, rings %0.3f and %0.3f MHz locked to FS at %0.3f and %0.3f ns, %0d pulses",
                 name, fs_khz, mhz_p, mhz_n, offset_p, offset_n, segments);
        fs_on = 1'b1;
        ring_p_on = 1'b1;
        ring_n_on = 1'b1;

        for (int segment = 0; segment < segments; segment++) begin
            #(uniform(0.0, 2.0 * sample.period));
            wait_phase(pick(PHASES));
            pd = 1'b0;
            #((6 + pick(6)) * sample.period + uniform(0.0, sample.period));
            wait_phase(pick(PHASES));
            pd = 1'b1;
        end

        #(2.0 * sample.period);
    endtask

    // PD pulses of a few widths while VALID is high, each at a few FS phases.
    // seq holds EN low for its clear hold (0.4 to 0.52 us from the start of
    // the pulse), so gated rings restart after that and a start delay.
    int pulses = 0;
    int valid_low_before_pulse = 0;

    task automatic run_glitches(input string name, input real fs_khz, input real mhz_p, input real mhz_n,
                                input logic gate_rings);
        real widths [3] = '{20.0, 100.0, 1000.0};
        int  phases [3] = '{BEFORE_FS, AFTER_FS, RANDOM};
        real hold, start_p, start_n;

        power_down_and_set(fs_khz, mhz_p, mhz_n, 0.005, gate_rings);
        $display("%s: FS %0.3f kHz, rings %0.3f and %0.3f MHz, %s rings, PD pulses of 20, 100 and 1000 ns",
                 name, fs_khz, mhz_p, mhz_n, gate_rings ? "gated" : "free");
        fs_on = 1'b1;
        ring_p_on = 1'b1;
        ring_n_on = 1'b1;
        #(uniform(0.0, sample.period));
        pd = 1'b0;

        foreach (phases[phase])
            foreach (widths[width]) begin
                // long enough for VALID in both copies, the blanked one included
                #((8 + pick(3)) * sample.period);
                if (valid !== 1'b1 || blanked_valid !== 1'b1) begin
                    valid_low_before_pulse++;
                    $display("%t: VALID is not high before a %0.0f ns pulse", $realtime, widths[width]);
                end

                wait_phase(phases[phase]);
                pd = 1'b1;
                if (gate_rings) begin
                    ring_p_on = 1'b0;
                    ring_n_on = 1'b0;
                end
                #(widths[width]);
                pd = 1'b0;
                pulses++;

                if (gate_rings) begin
                    hold = uniform(400.0, 520.0) - widths[width];
                    if (hold < 0.0)
                        hold = 0.0;
                    start_p = hold + uniform(0.0, 2000.0);
                    start_n = hold + uniform(0.0, 2000.0);
                    fork
                        begin #(start_p); ring_p_on = 1'b1; end
                        begin #(start_n); ring_n_on = 1'b1; end
                    join
                end
            end

        #(10 * sample.period);
        if (valid !== 1'b1 || blanked_valid !== 1'b1) begin
            valid_low_before_pulse++;
            $display("%t: VALID is not high after the last pulse", $realtime);
        end
        pd = 1'b1;
        ring_p_on = 1'b0;
        ring_n_on = 1'b0;
        #(2.0 * sample.period);
    endtask

    initial begin
        // PD rises out of its power-up X, because an asynchronous reset in RTL
        // acts on the edge and a level held from time zero would reset nothing
        #1.0;
        pd = 1'b1;
        ring_p.seed = 11;
        ring_n.seed = 23;

        // the channel at tt, and the ends of the ring range
        run("typical", 20.0, 7.2, 4.12, 0.005, 1'b1, 12, 6, 12);
        run("extremes at 1 kHz", 1.0, 25.0, 1.0, 0.01, 1'b1, 3, 5, 8);
        run("extremes at 20 kHz", 20.0, 1.0, 25.0, 0.01, 1'b0, 8, 5, 10);

        // random ring frequencies
        for (int i = 0; i < 12; i++)
            run($sformatf("random %0d", i), 20.0, uniform(1.0, 25.0), uniform(1.0, 25.0),
                uniform(0.0, 0.02), pick(2), 4, 5, 10);
        for (int i = 0; i < 2; i++)
            run($sformatf("random %0d at 1 kHz", i), 1.0, uniform(1.0, 25.0), uniform(1.0, 25.0),
                uniform(0.0, 0.02), pick(2), 2, 5, 7);

        // Both counters wrap within a window: 25,000 edges a window at 1 kHz,
        // and a wrap after about 52 windows at 20 kHz.
        run("wrap at 1 kHz", 1.0, 25.0, 24.7, 0.01, 1'b0, 1, 10, 10);
        run("wrap at 20 kHz", 20.0, 24.9, 24.95, 0.01, 1'b0, 1, 56, 56);

        // ring edges on the FS edges, and one picosecond either side
        run_locked("locked on FS", 20.0, 20.0, 5.0, 0.0, 0.0, 6);
        run_locked("locked 1 ps off FS", 20.0, 20.0, 5.0, 0.001, 200.0 - 0.001, 6);
        run_locked("locked at 1 kHz", 1.0, 10.0, 2.5, 0.0, 400.0 - 0.001, 2);

        // late rings at 20 kHz, and within the first period at 1 kHz
        run_late("late N", 20.0, 9.1, 1.0, 1'b0, 100000.0, 100000.0, 3);
        run_late("late N", 20.0, 7.2, 1.5, 1'b0, 60000.0, 160000.0, 6);
        run_late("late P", 20.0, 1.0, 9.1, 1'b1, 60000.0, 160000.0, 4);
        run_late("late N at 1 kHz", 1.0, 9.1, 1.0, 1'b0, 100000.0, 100000.0, 1);

        // PD pulses while VALID is high
        run_glitches("PD pulses", 20.0, 7.2, 4.12, 1'b1);
        run_glitches("PD pulses", 20.0, 9.1, 1.0, 1'b1);
        run_glitches("PD pulses", 20.0, 12.0, 11.5, 1'b0);

        model.report("conv");
        blanked_model.report($sformatf("conv with BLANKING %0d", BLANKING));
        $display("PD pulses while VALID was high: %0d, VALID low before a pulse or after the last: %0d",
                 pulses, valid_low_before_pulse);
        $display("failures = %0d", model.failures() + blanked_model.failures() + valid_low_before_pulse);
        $finish;
    end

endmodule

`default_nettype wire
