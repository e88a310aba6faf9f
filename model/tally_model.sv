// =============================================================================
// tally_model.sv
// Real-number model of the integrator, detector and one-shot
// =============================================================================

`timescale 1ns / 1ps

module tally_model (
    input  real        i_in,
    input  logic [4:0] trim,
    output logic       pulse
);

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    // The defaults are the block runs of the model bench at typical on the
    // extracted core, as first committed with the model. Every one can be
    // replaced by a plusarg of the same name, which the model bench does with
    // the figures of its own block runs at the corner being judged.

    // Capacitance run: INT ramped by 500 nA at every code. The groups do not
    // add up exactly (code 12 holds 5 fF less than codes 4 and 8 less code 0),
    // and group 0 adds nothing at codes 15, 23 and 31, so the model takes the
    // capacitance of each code as it was measured.
    real c_code[32] = '{
        247.5e-15, 252.3e-15, 259.5e-15, 261.2e-15, 281.0e-15, 285.2e-15, 290.4e-15, 290.7e-15,
        305.4e-15, 310.0e-15, 317.1e-15, 318.6e-15, 333.5e-15, 337.5e-15, 341.9e-15, 341.5e-15,
        362.4e-15, 366.7e-15, 374.1e-15, 375.1e-15, 393.9e-15, 397.5e-15, 402.9e-15, 402.3e-15,
        413.2e-15, 417.2e-15, 424.6e-15, 425.2e-15, 438.2e-15, 441.5e-15, 445.8e-15, 444.3e-15};

    // Detector runs: one ramp from mid-swing to the first reset at each of
    // 2 nA, 20 nA, 200 nA and 1 uA, at code 16. The fire level is the charge
    // that the ramp took from 0.58 V to the fall of trig, as a voltage on the
    // capacitance at code 16, so the detector's own input charge near its
    // trip is counted with it. The trip level is the fire level of the
    // slowest ramp, and the overshoot is how much lower the faster ones fire.
    real rate0      = 5.519e3;      // V/s
    real rate1      = 55.19e3;
    real rate2      = 551.9e3;
    real rate3      = 2.759e6;
    real v_trip     = 0.5223;       // V
    real overshoot1 = 2.40e-3;      // V
    real overshoot2 = 10.05e-3;
    real overshoot3 = 33.48e-3;
    real delay0     = 1.91e-9;      // s, trig to PULSE rising
    real delay1     = 1.83e-9;
    real delay2     = 1.77e-9;
    real delay3     = 1.74e-9;
    real width0     = 4.33e-9;      // s, PULSE high
    real width1     = 4.33e-9;
    real width2     = 4.34e-9;
    real width3     = 4.33e-9;

    // Same runs: VRST, and INT on its ramp line drawn back to PULSE falling
    // as the charge the switch leaves drawn from INT
    real v_rst      = 0.75;         // V
    real q_inj      = -0.755e-15;   // C

    // Offset run at DC, and the overload run at 200 uA into IN
    real i_leak     = 0.11e-12;     // A drawn from INT at zero input
    real t_holdoff  = 18.41e-9;     // s, shortest PULSE period

    initial begin
        for (int code = 0; code < 32; code++)
            void'($value$plusargs($sformatf("c_code%0d=%%e", code), c_code[code]));
        void'($value$plusargs("rate0=%e", rate0));
        void'($value$plusargs("rate1=%e", rate1));
        void'($value$plusargs("rate2=%e", rate2));
        void'($value$plusargs("rate3=%e", rate3));
        void'($value$plusargs("v_trip=%e", v_trip));
        void'($value$plusargs("overshoot1=%e", overshoot1));
        void'($value$plusargs("overshoot2=%e", overshoot2));
        void'($value$plusargs("overshoot3=%e", overshoot3));
        void'($value$plusargs("delay0=%e", delay0));
        void'($value$plusargs("delay1=%e", delay1));
        void'($value$plusargs("delay2=%e", delay2));
        void'($value$plusargs("delay3=%e", delay3));
        void'($value$plusargs("width0=%e", width0));
        void'($value$plusargs("width1=%e", width1));
        void'($value$plusargs("width2=%e", width2));
        void'($value$plusargs("width3=%e", width3));
        void'($value$plusargs("v_rst=%e", v_rst));
        void'($value$plusargs("q_inj=%e", q_inj));
        void'($value$plusargs("i_leak=%e", i_leak));
        void'($value$plusargs("t_holdoff=%e", t_holdoff));
    end

    // -------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------

    function automatic real capacitance(input logic [4:0] code);
        return c_code[code];
    endfunction

    // Linear in the logarithm of the ramp rate between the measured rates,
    // held below the slowest and carried on past the fastest.
    function automatic real on_rate(input real rate, input real y0, input real y1,
                                    input real y2, input real y3);
        real x, x0, x1, x2, x3;
        if (rate <= rate0) return y0;
        x  = $ln(rate);
        x0 = $ln(rate0);
        x1 = $ln(rate1);
        x2 = $ln(rate2);
        x3 = $ln(rate3);
        if (x < x1) return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
        if (x < x2) return y1 + (y2 - y1) * (x - x1) / (x2 - x1);
        return y2 + (y3 - y2) * (x - x2) / (x3 - x2);
    endfunction

    // Delay and width are held at the fastest measured rate, because past it
    // the hold-off sets the period.
    function automatic real held_on_rate(input real rate, input real y0, input real y1,
                                         input real y2, input real y3);
        return on_rate(rate < rate3 ? rate : rate3, y0, y1, y2, y3);
    endfunction

    function automatic real fire_level(input real rate);
        return v_trip - on_rate(rate, 0.0, overshoot1, overshoot2, overshoot3);
    endfunction

    // -------------------------------------------------------------------------
    // Channel
    // -------------------------------------------------------------------------
    // INT falls at (i_in + i_leak) / C from VRST less the injection. It is
    // advanced in steps of at most STEP_NS, and the step that reaches the fire
    // level is cut at the crossing, so a current change takes effect within
    // one step and the ramp itself is exact.

    localparam real STEP_NS = 100.0;

    real v_int;
    real last_rise_ns;

    initial begin
        pulse = 1'b0;
        last_rise_ns = -1.0e9;
        #0;
        v_int = v_rst - q_inj / capacitance(trim);

        forever begin
            real c, rate, left_ns, rise_ns;

            // Ramp
            forever begin
                c = capacitance(trim);
                rate = (i_in + i_leak) / c;
                if (rate > 0.0) begin
                    left_ns = 1.0e9 * (v_int - fire_level(rate)) / rate;
                    if (left_ns <= STEP_NS) begin
                        if (left_ns > 0.0) #(left_ns);
                        break;
                    end
                end
                #(STEP_NS);
                v_int = v_int - rate * STEP_NS * 1.0e-9;
            end

            // Detector and one-shot
            // The one-shot never fires again within its hold-off, which sets
            // the period in overload.
            rise_ns = $realtime + 1.0e9 * held_on_rate(rate, delay0, delay1, delay2, delay3);
            if (rise_ns < last_rise_ns + 1.0e9 * t_holdoff) rise_ns = last_rise_ns + 1.0e9 * t_holdoff;
            #(rise_ns - $realtime);
            pulse = 1'b1;
            last_rise_ns = $realtime;
            #(1.0e9 * held_on_rate(rate, width0, width1, width2, width3));
            pulse = 1'b0;
            v_int = v_rst - q_inj / capacitance(trim);
        end
    end

endmodule
