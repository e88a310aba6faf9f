// =============================================================================
// tally_logic_bench.sv
// Self-checking counter bench driven by the channel model
// =============================================================================

`timescale 1ns / 1ps

module tally_logic_bench;

    localparam real CLK_HALF = 15258.789;       // ns, 32.768 kHz
    localparam int     RING     = 1024;         // CLK edges of history
    localparam longint FULL     = 65535;
    localparam longint BAND_TOP = 131071;       // top of the counts with bit 16 alone set

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    int  seed      = 20240611;
    int  resets    = 6;                          // releases at random phases
    int  code      = 16;
    real current   = 100.0e-9;                   // A, frame length sweep
    real edge_ns   = 2.0;                        // PULSE this close to a window edge may go either way
    real limit_ms  = 2000.0;                     // simulated time before the bench gives up

    // Overload at k = 8: below full scale, across the 65,536..131,071 band, then
    // up to the hold-off. One of the first three steps lands within 8,192
    // counts below full scale for any charge per count from 72 fC to 102 fC.
    real overload [8] = '{0.6e-6, 0.68e-6, 0.75e-6, 0.8e-6, 1.0e-6, 1.6e-6, 20.0e-6, 200.0e-6};

    // -------------------------------------------------------------------------
    // Model and counter
    // -------------------------------------------------------------------------

    real         i_in = 0.0;
    logic [4:0]  trim;
    logic        pulse;
    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  k     = 4'd3;
    logic [15:0] count;
    logic        frame;
    logic        ovf;

    tally_model model (
        .i_in  (i_in),
        .trim  (trim),
        .pulse (pulse)
    );

    tally_counter dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pulse (pulse),
        .k     (k),
        .count (count),
        .frame (frame),
        .ovf   (ovf)
    );

    // -------------------------------------------------------------------------
    // Failures
    // -------------------------------------------------------------------------

    int failures = 0;
    int frames   = 0;

    task automatic fail(input string message);
        $display("FAIL %s", message);
        failures++;
    endtask

    // Fixed-seed generator, the same in every simulator
    int unsigned state;

    function automatic real uniform();
        state = state * 32'd1664525 + 32'd1013904223;
        return real'(state >> 8) / 16777216.0;
    endfunction

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    // While align is set, each rising edge is moved onto a PULSE rising edge in
    // the last 40 ns before it is due, so both land in the same time step.

    bit align = 1'b0;

    initial begin
        forever begin
            if (align) begin
                #(CLK_HALF - 40.0);
                fork
                    @(posedge pulse);
                    #(40.0);
                join_any
                disable fork;
            end else begin
                #(CLK_HALF);
            end
            clk = 1'b1;
            #(CLK_HALF);
            clk = 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Reference
    // -------------------------------------------------------------------------
    // The bench keeps its own PULSE total, skipping the two edges after each
    // release that the counter never counts, and snapshots it at every CLK
    // rising edge. Its own frame timer says which edges are frame edges.

    longint  pulses     = 0;
    longint  all_pulses = 0;
    int      skip       = 0;
    int      edges      = 0;
    realtime pulse_ns   = -1.0e9;
    realtime clk_ns     = -1.0e9;

    longint  total   [RING];
    bit      near    [RING];
    real     level   [RING];

    always @(posedge pulse) begin
        all_pulses++;
        if (rst_n) begin
            if (skip > 0) skip--;
            else          pulses++;
        end
        pulse_ns = $realtime;
        if (pulse_ns - clk_ns <= edge_ns) near[edges % RING] = 1'b1;
    end

    // Current over each CLK period, sampled mid-period
    always @(negedge clk) level[edges % RING] = i_in;

    // Frame timer
    typedef struct {
        int start;
        int stop;
        int length;
        bit first;
    } window_t;

    window_t pending [$];
    bit      running   = 1'b0;
    bit      have_base = 1'b0;
    bit      first     = 1'b0;
    int      next_edge = 0;
    int      base_edge = 0;
    int      length    = 3;
    event    frame_edge;

    function automatic int clamp(input logic [3:0] value);
        if (value < 4'd3) return 3;
        if (value > 4'd8) return 8;
        return int'(value);
    endfunction

    always @(posedge clk) begin
        edges++;
        total[edges % RING] = pulses;
        near[edges % RING]  = ($realtime - pulse_ns <= edge_ns);
        clk_ns = $realtime;

        if (running && edges == next_edge) begin
            if (have_base) pending.push_back('{base_edge, edges, length, first});
            first     = !have_base;
            have_base = 1'b1;
            base_edge = edges;
            length    = clamp(k);
            next_edge = edges + (1 << length);
            -> frame_edge;
        end
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    // A frame must hold exactly the PULSE edges of its window, except that a
    // PULSE rising edge within edge_ns of either window edge may fall on either
    // side of it. The running sum of those differences must stay within the
    // same allowance, so no count is lost or taken twice.

    logic [15:0] shown_count = '0;
    logic        shown_ovf   = 1'b0;
    longint      carry       = 0;
    longint      carry_near  = 0;

    // Coverage
    bit seen_k [3:8];
    int seen_below, seen_band, seen_over, seen_first, seen_coincident, seen_dark, seen_wrap;

    function automatic bit fits(input longint pulses_in, input logic [15:0] value,
                                input logic flag);
        longint expected;
        expected = (pulses_in > FULL) ? FULL : pulses_in;
        return pulses_in >= 0 && value == 16'(expected) && flag == (pulses_in > FULL);
    endfunction

    task automatic check(input window_t window);
        longint expected, error, slack, allowance;
        int     start_slot, stop_slot;
        bit     good, steady;
        real    amps;

        start_slot = window.start % RING;
        stop_slot  = window.stop % RING;
        expected   = total[stop_slot] - total[start_slot];
        slack      = longint'(near[start_slot]) + longint'(near[stop_slot]);

        good = 1'b0;
        for (longint value = expected - slack; value <= expected + slack; value++)
            if (fits(value, count, ovf)) good = 1'b1;

        amps   = level[(window.stop - 1) % RING];
        steady = 1'b1;
        for (int edge_index = window.start - 1; edge_index < window.stop; edge_index++)
            if (level[edge_index % RING] != amps) steady = 1'b0;

        frames++;
        $display("frame k=%0d current=%.3e count=%0d pulses=%0d ovf=%0d steady=%0d",
                 window.length, amps, count, expected, ovf, steady);

        if (!frame) begin
            fail($sformatf("no FRAME at edge %0d for the window %0d..%0d",
                           edges, window.start, window.stop));
        end else if (!good) begin
            fail($sformatf("edges %0d..%0d k=%0d current=%.3e: count %0d ovf %0d, pulses %0d (allowance %0d)",
                           window.start, window.stop, window.length, amps, count, ovf,
                           expected, slack));
        end

        // Running sum over frames below full scale
        if (window.first || expected >= FULL || ovf) begin
            carry      = 0;
            carry_near = longint'(near[stop_slot]);
        end else begin
            error     = longint'(count) - expected;
            carry     = carry + error;
            allowance = carry_near + longint'(near[stop_slot]);
            if (carry > allowance || -carry > allowance) begin
                fail($sformatf("edges %0d..%0d: counts drift by %0d from the PULSE edges",
                               window.start, window.stop, carry));
                carry      = 0;
                carry_near = longint'(near[stop_slot]);
            end
        end

        // Coverage
        if (steady && expected > 0) seen_k[window.length] = 1'b1;
        if (window.length == 8 && expected >= FULL - 8192 && expected < FULL) seen_below++;
        if (window.length == 8 && expected > FULL + slack && expected < BAND_TOP - slack) seen_band++;
        if (window.length == 8 && expected > BAND_TOP) seen_over++;
        if (window.first) seen_first++;
        if (near[stop_slot]) seen_coincident++;
        if (steady && amps == 0.0 && expected == 0) seen_dark++;
        if ((total[stop_slot] >> 22) != (total[start_slot] >> 22)) seen_wrap++;
    endtask

    // Outputs are read mid-period. FRAME is raised by the second CLK edge
    // after the frame edge, and COUNT and OVF must not move at any other time.
    always @(negedge clk) begin
        if (pending.size() > 0 && pending[0].stop + 2 == edges) begin
            check(pending.pop_front());
            shown_count = count;
            shown_ovf   = ovf;
        end else begin
            if (frame) fail($sformatf("FRAME at edge %0d outside a strobe", edges));
            if (count != shown_count || ovf != shown_ovf) begin
                fail($sformatf("COUNT %0d OVF %0d at edge %0d, published %0d %0d",
                               count, ovf, edges, shown_count, shown_ovf));
                shown_count = count;
                shown_ovf   = ovf;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    task automatic set_current(input real amps);
        i_in = amps;
    endtask

    task automatic wait_frames(input int number);
        repeat (number) @(frame_edge);
    endtask

    // k is changed between CLK edges, anywhere in the frame
    task automatic set_k(input int value);
        @(negedge clk);
        #(1000.0 + 10000.0 * uniform());
        k = 4'(value);
    endtask

    task automatic assert_reset();
        rst_n   = 1'b0;
        running = 1'b0;
        pending.delete();
        shown_count = '0;
        shown_ovf   = 1'b0;
    endtask

    // Release at a random phase, at least 100 ns from either CLK edge
    task automatic release_reset();
        real phase;
        @(posedge clk);
        phase = 100.0 + (CLK_HALF - 200.0) * uniform() + (uniform() < 0.5 ? 0.0 : CLK_HALF);
        #(phase);
        $display("release at %.3f ns, %.3f ns after CLK edge %0d", $realtime, phase, edges);
        skip      = 2;
        pulses    = 0;
        have_base = 1'b0;
        next_edge = edges + 3;
        running   = 1'b1;
        rst_n     = 1'b1;
    endtask

    task automatic drain();
        while (pending.size() > 0) @(negedge clk);
    endtask

    task automatic finish();
        drain();

        if (frames == 0) fail("no frames checked");
        if (all_pulses == 0) fail("no PULSE edges from the model");
        for (int length_index = 3; length_index <= 8; length_index++)
            if (!seen_k[length_index]) fail($sformatf("no steady frame at k=%0d", length_index));
        if (seen_below == 0) fail("no k=8 frame just below 65,535 pulses");
        if (seen_band == 0) fail("no k=8 frame with 65,536 to 131,071 pulses");
        if (seen_over == 0) fail("no k=8 frame above 131,071 pulses");
        if (seen_first < resets + 1) fail($sformatf("%0d first frames after a release, expected %0d",
                                                     seen_first, resets + 1));
        if (seen_coincident == 0) fail("no PULSE edge at a frame edge");
        if (seen_dark == 0) fail("no dark frame");
        if (seen_wrap == 0) fail("the 22-bit count never wrapped");

        $display("failures = %0d", failures);
        $display("frames = %0d", frames);
        $finish;
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("resets=%d", resets));
        void'($value$plusargs("trim=%d", code));
        void'($value$plusargs("current=%e", current));
        void'($value$plusargs("edge_ns=%e", edge_ns));
        void'($value$plusargs("limit_ms=%e", limit_ms));
        if (resets < 1 || code < 0 || code > 31 || current < 1.0e-9 || current > 1.0e-6
            || edge_ns < 0.0 || edge_ns > 10.0 || limit_ms <= 0.0) begin
            $display("error: resets %0d, trim %0d, current %e, edge_ns %e or limit_ms %e out of range",
                     resets, code, current, edge_ns, limit_ms);
            $fatal(1);
        end
        state = seed;
        trim  = code[4:0];
        $display("bench trim=%0d seed=%0d resets=%0d edge_ns=%.3f", code, seed, resets, edge_ns);

        // Watchdog
        fork
            begin
                #(limit_ms * 1.0e6);
                fail($sformatf("stopped early at %.3f ms with %0d frames checked",
                               $realtime * 1.0e-6, frames));
                $display("failures = %0d", failures);
                $display("frames = %0d", frames);
                $fatal(1);
            end
        join_none

        // Power-up in reset, then a release at a random phase
        set_current(current);
        assert_reset();
        repeat (3) @(posedge clk);
        release_reset();
        wait_frames(3);

        // Frame lengths, each changed part way through a frame
        for (int value = 3; value <= 8; value++) begin
            set_k(value);
            wait_frames(3);
        end

        // k outside 3..8
        set_k(15);
        wait_frames(2);
        set_k(0);
        wait_frames(2);
        set_k(2);
        wait_frames(2);

        // Current steps exactly at frame edges
        set_k(5);
        wait_frames(2);
        set_current(1.0e-6);
        wait_frames(2);
        set_current(10.0e-9);
        wait_frames(2);
        set_current(0.0);
        wait_frames(3);
        set_current(current);
        wait_frames(2);

        // Every CLK rising edge on a PULSE rising edge, in overload
        set_k(3);
        wait_frames(2);
        set_current(200.0e-6);
        wait_frames(1);
        align = 1'b1;
        wait_frames(4);
        align = 1'b0;
        wait_frames(1);

        // Overload at k = 8. The last current is held until the total passes
        // 2^22, which takes more frames the longer the model's hold-off.
        set_k(8);
        wait_frames(2);
        foreach (overload[index]) begin
            set_current(overload[index]);
            wait_frames(2);
        end
        for (int extra = 0; extra < 16 && seen_wrap == 0; extra++) wait_frames(1);
        wait_frames(1);
        set_current(current);
        wait_frames(2);
        drain();

        // Releases at random phases. Every third one is in the dark, so the
        // two uncounted PULSE edges fall inside the first frame.
        for (int release_index = 0; release_index < resets; release_index++) begin
            int mode;
            mode = release_index % 3;
            #(1000.0 + 40000.0 * uniform());
            assert_reset();
            k = 4'(3 + release_index % 3);
            if (mode == 1) set_current(0.0);
            #(1000.0 + 60000.0 * uniform());
            release_reset();
            wait_frames(1);
            if (mode == 1) set_current(10.0e-9);
            if (mode == 2) set_current(1.0e-6);
            wait_frames(2);
            drain();
            set_current(current);
        end

        finish();
    end

endmodule
