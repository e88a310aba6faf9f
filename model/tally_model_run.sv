// =============================================================================
// tally_model_run.sv
// Model at one current and trim code
// =============================================================================

`timescale 1ns / 1ps

module tally_model_run;

    real        current = 100.0e-9;
    int         code    = 16;
    int         periods = 20;
    int         skip    = 2;
    logic [4:0] trim;
    logic       pulse;

    tally_model model (
        .i_in  (current),
        .trim  (trim),
        .pulse (pulse)
    );

    // Mean period over whole periods after the first few
    initial begin
        real first_ns;
        for (int edges = 1; edges <= skip + 1 + periods; edges++) begin
            @(posedge pulse);
            if (edges == skip + 1) first_ns = $realtime;
        end
        $display("period_s = %.9e", 1.0e-9 * ($realtime - first_ns) / periods);
        $display("q_fc = %.9e", 1.0e15 * current * 1.0e-9 * ($realtime - first_ns) / periods);
        $finish;
    end

    initial begin
        void'($value$plusargs("current=%e", current));
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("periods=%d", periods));
        void'($value$plusargs("skip=%d", skip));
        if (current <= 0.0 || code < 0 || code > 31 || periods < 1 || skip < 0) begin
            $display("error: current %e, code %0d, periods %0d or skip %0d out of range",
                     current, code, periods, skip);
            $fatal(1);
        end
        trim = code[4:0];

        // No pulse within ten times the slowest expected period is a failure.
        #(1.0e9 * 10.0 * 1.0e-12 * (skip + periods + 1) / current);
        $display("error: fewer than %0d pulses", skip + 1 + periods);
        $fatal(1);
    end

endmodule
