// =============================================================================
// tally_counter_cosim.sv
// Power-on reset shell of the counter for d_cosim
// =============================================================================

`timescale 1ns / 1ps

module tally_counter_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pulse,
    input  logic [3:0]  k,
    output logic [15:0] count,
    output logic        frame,
    output logic        ovf
);

    // d_cosim sets the inputs to 0 before the processes start, so a reset held
    // from time zero gives no edge and the flops stay unknown. A 1 ps reset at
    // the start gives that edge, and RST_N takes over after it.
    logic [1:0] power_on = 2'd0;
    logic       core_rst_n;

    initial begin
        #0.001 power_on = 2'd1;
        #0.001 power_on = 2'd2;
    end

    assign core_rst_n = (power_on == 2'd0) ? 1'b1 :
                        (power_on == 2'd1) ? 1'b0 : rst_n;

    tally_counter core (
        .clk   (clk),
        .rst_n (core_rst_n),
        .pulse (pulse),
        .k     (k),
        .count (count),
        .frame (frame),
        .ovf   (ovf)
    );

endmodule
