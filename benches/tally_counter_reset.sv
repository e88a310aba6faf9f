// =============================================================================
// tally_counter_reset.sv
// Unknown counter outputs after reset, in Icarus
// =============================================================================

`timescale 1ns / 1ps

module tally_counter_reset;

    localparam real CLK_HALF = 15258.789;       // ns, 32.768 kHz

    int edges_wanted = 160;                     // CLK edges sampled after the last release

    // Every register of the counter starts unknown. The inputs are driven from
    // time zero and the outputs are nets, so a floating bit reads z.
    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        pulse = 1'b0;
    logic [3:0]  k     = 4'd3;
    wire  [15:0] count;
    wire         frame;
    wire         ovf;

    tally_counter dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pulse (pulse),
        .k     (k),
        .count (count),
        .frame (frame),
        .ovf   (ovf)
    );

    always #(CLK_HALF) clk = ~clk;

    // PULSE, 4 ns wide, every 300 ns to 1.3 us
    integer seed = 7;

    initial begin
        #(123.0);
        forever begin
            pulse = 1'b1;
            #(4.0);
            pulse = 1'b0;
            #(296.0 + $unsigned($random(seed)) % 1000);
        end
    end

    // -------------------------------------------------------------------------
    // Samples
    // -------------------------------------------------------------------------
    // Every output bit is read 1 ns after each CLK edge from the first release
    // on, and each x or z bit adds one.

    int unknown  = 0;
    int samples  = 0;
    int edges    = 0;
    int releases = 0;
    int strobes  = 0;

    always @(posedge rst_n) begin
        releases++;
        edges = 0;
    end

    always @(clk) begin
        if (releases > 0) begin
            logic [17:0] outputs;
            edges++;
            #(1.0);
            outputs = {count, frame, ovf};
            samples++;
            for (int bit_index = 0; bit_index < 18; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
            if (frame === 1'b1 && clk) strobes++;
        end
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        void'($value$plusargs("edges=%d", edges_wanted));

        // Power-up in reset, released at an odd phase after four CLK periods
        #(4.0 * 2.0 * CLK_HALF + 7777.7);
        rst_n = 1'b1;
        #(40.0 * 2.0 * CLK_HALF);

        // Reset again part way through a frame, with k changed meanwhile
        rst_n = 1'b0;
        #(3.0 * 2.0 * CLK_HALF + 1234.5);
        k = 4'd4;
        rst_n = 1'b1;
        wait (edges >= edges_wanted);
        #(10.0);

        if (releases == 0 || edges == 0 || samples == 0) begin
            $display("error: %0d releases of RST_N and %0d CLK edges after them", releases, edges);
            $fatal(1);
        end
        $display("samples = %0d", samples);
        $display("strobes = %0d", strobes);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    // The sequence takes about 4 ms, and without CLK edges it would wait forever.
    initial begin
        #(100.0e6);
        $display("error: still waiting at %0.3f ms, %0d CLK edges after the last release",
                 $realtime * 1.0e-6, edges);
        $fatal(1);
    end

endmodule
