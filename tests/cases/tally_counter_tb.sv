// =============================================================================
// tally_counter_tb.sv
// Self-checking Icarus testbench for the frame counter
// =============================================================================

`timescale 1ns / 1ps

module tally_counter_tb;

    localparam real CLK_HALF = 15258.789;
    localparam int  EDGES    = 4096;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pulse = 1'b0;
    logic [3:0]  k = 4'd3;
    logic [15:0] count;
    logic        frame;
    logic        ovf;
    int          failures = 0;

    tally_counter dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pulse (pulse),
        .k     (k),
        .count (count),
        .frame (frame),
        .ovf   (ovf)
    );

    // Clock
    always #(CLK_HALF) clk = ~clk;

    // Pulse source
    // A period of zero stops the pulses (dark).
    integer seed = 20240611;
    real    period_ns = 800.0;
    real    jitter_ns = 200.0;

    initial begin
        #(37.0);
        forever begin
            if (period_ns == 0.0) begin
                #(100.0);
            end else begin
                pulse = 1'b1;
                #(4.0);
                pulse = 1'b0;
                #(period_ns - 4.0 + jitter_ns * ($unsigned($random(seed)) % 1000) / 1000.0);
            end
        end
    end

    // Reference totals at every CLK edge
    longint pulses = 0;
    longint total [0:EDGES-1];
    int     edge_index = 0;
    int     baseline_edge = -1;

    // The baseline is captured on the third CLK edge after the release.
    always @(posedge rst_n) baseline_edge = edge_index + 2;

    always @(posedge pulse) pulses++;

    always @(posedge clk) begin
        total[edge_index] = pulses;
        edge_index++;
        if (edge_index == EDGES) begin
            $display("FAIL stopped after %0d edges", EDGES);
            $display("failures = %0d", failures + 1);
            $finish;
        end
    end

    // Checks at each strobe
    int frames   = 0;
    int last_strobe = -1;
    int first_length = 8;
    int expected_length = 0;

    always @(negedge clk) begin
        if (^{count, frame, ovf} === 1'bx && rst_n) begin
            $display("FAIL unknown output at edge %0d", edge_index);
            failures++;
        end
        if (frame) begin
            int strobe, length;
            longint expected, window;
            strobe = edge_index - 1;
            length = (last_strobe < 0) ? first_length : strobe - last_strobe;
            if (last_strobe < 0 && strobe - 2 - length != baseline_edge) begin
                $display("FAIL first strobe at edge %0d, baseline at %0d", strobe, baseline_edge);
                failures++;
            end
            window = total[strobe - 2] - total[strobe - 2 - length];
            expected = (window > 65535) ? 65535 : window;
            if (expected_length != 0 && length != expected_length) begin
                $display("FAIL frame length %0d, expected %0d", length, expected_length);
                failures++;
            end
            if (count > expected + 1 || count + 1 < expected || ovf != (window > 65535)) begin
                $display("FAIL count %0d ovf %0b, expected %0d", count, ovf, window);
                failures++;
            end
            frames++;
            last_strobe = strobe;
        end
    end

    // Strobe width
    always @(negedge clk) begin
        if (frame) begin
            @(negedge clk);
            if (frame) begin
                $display("FAIL strobe wider than one cycle");
                failures++;
            end
        end
    end

    // Sequence
    task automatic wait_frames(input int n);
        int target;
        target = frames + n;
        while (frames < target) @(negedge clk);
    endtask

    initial begin
        // Reset released at an arbitrary phase
        rst_n = 1'b0;
        #(12345.6);
        rst_n = 1'b1;

        // Nominal rate, k = 3
        expected_length = 8;
        wait_frames(4);
        if (last_strobe < 0) failures++;

        // k change takes effect at the next frame
        k = 4'd4;
        expected_length = 0;
        wait_frames(2);
        expected_length = 16;
        wait_frames(2);

        // Clamp at both ends
        k = 4'd0;
        expected_length = 0;
        wait_frames(2);
        expected_length = 8;
        wait_frames(2);
        k = 4'd15;
        expected_length = 0;
        wait_frames(2);
        expected_length = 256;
        wait_frames(1);

        // Rate step at a frame edge, then saturation
        k = 4'd5;
        expected_length = 0;
        wait_frames(2);
        @(negedge clk);
        while (dut.frame_edge !== 1'b1) @(negedge clk);
        @(posedge clk);
        period_ns = 10.0;
        jitter_ns = 0.0;
        expected_length = 32;
        wait_frames(2);
        if (!ovf || count != 16'hFFFF) begin
            $display("FAIL no saturation at 100 MHz");
            failures++;
        end

        // Dark
        period_ns = 0.0;
        wait_frames(2);
        if (count != 16'd0 || ovf) begin
            $display("FAIL count %0d in the dark", count);
            failures++;
        end

        // Reset again, then a whole frame before the first strobe
        rst_n = 1'b0;
        period_ns = 800.0;
        jitter_ns = 200.0;
        k = 4'd3;
        #(50000.0);
        if (frame || count != 16'd0) failures++;
        rst_n = 1'b1;
        last_strobe = -1;
        expected_length = 8;
        wait_frames(3);

        $display("frames = %0d", frames);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
