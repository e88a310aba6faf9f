// =============================================================================
// tally_counter.sv
// Frame counter for the PULSE train
// =============================================================================

`timescale 1ns / 1ps

module tally_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pulse,
    input  logic [3:0]  k,
    output logic [15:0] count,
    output logic        frame,
    output logic        ovf
);

    localparam int WIDTH = 22;

    // -------------------------------------------------------------------------
    // PULSE domain
    // -------------------------------------------------------------------------

    // Reset release
    // The counter leaves reset on the second PULSE after RST_N rises, so those
    // two pulses are never counted.
    logic [1:0] pulse_reset_sync;
    logic       pulse_rst_n;

    always_ff @(posedge pulse or negedge rst_n) begin
        if (!rst_n) pulse_reset_sync <= 2'b00;
        else        pulse_reset_sync <= {pulse_reset_sync[0], 1'b1};
    end

    assign pulse_rst_n = pulse_reset_sync[1];

    // Gray counter
    // The parity flop toggles on every pulse, so it always equals the XOR of
    // the Gray bits and the XOR tree is not needed.
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_flip;
    logic             parity;
    logic [WIDTH-1:0] lower_zero;

    assign lower_zero[0] = 1'b1;
    assign gray_flip[0]  = ~parity;

    for (genvar i = 1; i < WIDTH; i++) begin : gen_flip
        assign lower_zero[i] = lower_zero[i-1] & ~gray[i-1];
        if (i < WIDTH - 1) begin : gen_inner
            assign gray_flip[i] = parity & gray[i-1] & lower_zero[i-1];
        end else begin : gen_top
            assign gray_flip[i] = parity & (gray[i-1] | gray[i]) & lower_zero[i-1];
        end
    end

    always_ff @(posedge pulse or negedge pulse_rst_n) begin
        if (!pulse_rst_n) begin
            gray   <= '0;
            parity <= 1'b0;
        end else begin
            gray   <= gray ^ gray_flip;
            parity <= ~parity;
        end
    end

    // -------------------------------------------------------------------------
    // CLK domain
    // -------------------------------------------------------------------------

    // Reset release
    logic [1:0] clk_reset_sync;
    logic       clk_rst_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) clk_reset_sync <= 2'b00;
        else        clk_reset_sync <= {clk_reset_sync[0], 1'b1};
    end

    assign clk_rst_n = clk_reset_sync[1];

    // Gray synchroniser
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;

    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    // Frame timer
    // The first edge after reset is taken as a frame edge, so its value
    // becomes the baseline and the first strobe follows one whole frame later.
    logic [7:0] phase;
    logic [7:0] phase_last;
    logic [3:0] length;
    logic       start;
    logic       frame_edge;

    assign phase_last = 8'((9'd1 << length) - 9'd1);
    assign frame_edge = start | (phase == phase_last);

    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n) begin
            phase  <= '0;
            length <= 4'd3;
            start  <= 1'b1;
        end else if (frame_edge) begin
            phase  <= '0;
            start  <= 1'b0;
            if (k < 4'd3)      length <= 4'd3;
            else if (k > 4'd8) length <= 4'd8;
            else               length <= k;
        end else begin
            phase <= phase + 8'd1;
        end
    end

    // Edge pipeline, aligned with the synchroniser
    logic edge_meta, edge_sync;
    logic base_meta, base_sync;

    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n) begin
            edge_meta <= 1'b0;
            edge_sync <= 1'b0;
            base_meta <= 1'b0;
            base_sync <= 1'b0;
        end else begin
            edge_meta <= frame_edge;
            edge_sync <= edge_meta;
            base_meta <= start;
            base_sync <= base_meta;
        end
    end

    // Gray to binary
    logic [WIDTH-1:0] binary;

    assign binary[WIDTH-1] = gray_sync[WIDTH-1];

    for (genvar i = 0; i < WIDTH - 1; i++) begin : gen_binary
        assign binary[i] = binary[i+1] ^ gray_sync[i];
    end

    // Difference and saturation
    logic [WIDTH-1:0] previous;
    logic [WIDTH-1:0] difference;
    logic             saturated;

    assign difference = binary - previous;
    assign saturated  = |difference[WIDTH-1:16];

    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n) begin
            previous <= '0;
            count    <= '0;
            ovf      <= 1'b0;
            frame    <= 1'b0;
        end else begin
            frame <= edge_sync & ~base_sync;
            if (edge_sync) begin
                previous <= binary;
                if (!base_sync) begin
                    count <= saturated ? 16'hFFFF : difference[15:0];
                    ovf   <= saturated;
                end
            end
        end
    end

endmodule
