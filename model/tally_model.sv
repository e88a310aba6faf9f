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
    // extracted core with the drain switch, the binary array and the detector
    // biased from VDD. Every one can be replaced by a plusarg of the same
    // name, which the model bench does with the figures of its own block runs
    // at the corner being judged.

    // Capacitance run: INT ramped by 500 nA at codes 0, 1, 2, 4, 8 and 16.
    // Every unit has its own switches, so a code holds the base and the
    // weight of each group that it turns on.
    real c_base     = 338.0e-15;    // F
    real c_group0   = 4.24e-15;
    real c_group1   = 8.49e-15;
    real c_group2   = 16.99e-15;
    real c_group3   = 33.49e-15;
    real c_group4   = 68.01e-15;

    // Detector runs: one ramp from mid-swing to the first reset at each of
    // 2 nA, 20 nA, 200 nA and 1 uA, at code 16. The fire level is the charge
    // that the ramp took from 0.58 V to the fall of trig, as a voltage on the
    // capacitance at code 16, so the detector's own input charge near its
    // trip is counted with it. The trip level is the fire level of the
    // slowest ramp, and the overshoot is how much lower the faster ones fire.
    real rate0      = 4.926e3;      // V/s
    real rate1      = 49.26e3;
    real rate2      = 492.6e3;
    real rate3      = 2.463e6;
    real v_trip     = 0.5274;       // V
    real overshoot1 = 0.10e-3;      // V
    real overshoot2 = 4.75e-3;
    real overshoot3 = 19.09e-3;
    real delay0     = 2.23e-9;      // s, trig to PULSE rising
    real delay1     = 2.05e-9;
    real delay2     = 2.04e-9;
    real delay3     = 2.04e-9;
    real width0     = 4.11e-9;      // s, PULSE high
    real width1     = 4.11e-9;
    real width2     = 4.12e-9;
    real width3     = 4.12e-9;

    // Same runs: VRST, and the charge that INT gives up as it restarts (the
    // reset switch's own, the drain's share once the drain switch closes and
    // the photocurrent held on the drain meanwhile), from INT on its new ramp
    // drawn back to PULSE falling, as a charge at code 16
    real v_rst      = 0.75;         // V
    real q_start0   = 6.13e-15;     // C
    real q_start1   = 6.43e-15;
    real q_start2   = 7.89e-15;
    real q_start3   = 13.32e-15;

    // Offset run at DC, and the overload run at 200 uA into IN
    real i_leak     = 0.39e-12;     // A drawn from INT at zero input
    real t_holdoff  = 25.53e-9;     // s, shortest PULSE period

    initial begin
        void'($value$plusargs("c_base=%e", c_base));
        void'($value$plusargs("c_group0=%e", c_group0));
        void'($value$plusargs("c_group1=%e", c_group1));
        void'($value$plusargs("c_group2=%e", c_group2));
        void'($value$plusargs("c_group3=%e", c_group3));
        void'($value$plusargs("c_group4=%e", c_group4));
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
        void'($value$plusargs("q_start0=%e", q_start0));
        void'($value$plusargs("q_start1=%e", q_start1));
        void'($value$plusargs("q_start2=%e", q_start2));
        void'($value$plusargs("q_start3=%e", q_start3));
        void'($value$plusargs("i_leak=%e", i_leak));
        void'($value$plusargs("t_holdoff=%e", t_holdoff));
    end

    // -------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------

    function automatic real capacitance(input logic [4:0] code);
        return c_base + (code[0] ? c_group0 : 0.0) + (code[1] ? c_group1 : 0.0)
                      + (code[2] ? c_group2 : 0.0) + (code[3] ? c_group3 : 0.0)
                      + (code[4] ? c_group4 : 0.0);
    endfunction

    // Delay and width are linear in the logarithm of the ramp rate between
    // the measured rates and held below the slowest.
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

    // The charge held on the drain while the drain switch is open grows with
    // the photocurrent, so the restart charge is linear in the ramp rate
    // between the measured rates and held outside them.
    function automatic real start_charge(input real rate);
        if (rate <= rate0) return q_start0;
        if (rate < rate1) return q_start0 + (q_start1 - q_start0) * (rate - rate0) / (rate1 - rate0);
        if (rate < rate2) return q_start1 + (q_start2 - q_start1) * (rate - rate1) / (rate2 - rate1);
        if (rate < rate3) return q_start2 + (q_start3 - q_start2) * (rate - rate2) / (rate3 - rate2);
        return q_start3;
    endfunction

    function automatic real start_level(input real rate, input logic [4:0] code);
        return v_rst - start_charge(rate) / capacitance(code);
    endfunction

    // The overshoot is a power of the ramp rate between the measured rates,
    // which holds both a fixed delay (power 1) and the starved node's square
    // root law (power 1/2), and is carried on past the fastest. Below the
    // second rate it is linear from zero at the slowest, which sets v_trip.
    function automatic real power_between(input real rate, input real rate_a, input real y_a,
                                          input real rate_b, input real y_b);
        if (y_a <= 0.0 || y_b <= y_a)
            return y_a + (y_b - y_a) * (rate - rate_a) / (rate_b - rate_a);
        return y_a * $exp($ln(y_b / y_a) * $ln(rate / rate_a) / $ln(rate_b / rate_a));
    endfunction

    function automatic real overshoot(input real rate);
        if (rate <= rate0) return 0.0;
        if (rate < rate1) return overshoot1 * (rate - rate0) / (rate1 - rate0);
        if (rate < rate2) return power_between(rate, rate1, overshoot1, rate2, overshoot2);
        return power_between(rate, rate2, overshoot2, rate3, overshoot3);
    endfunction

    function automatic real fire_level(input real rate);
        return v_trip - overshoot(rate);
    endfunction

    // -------------------------------------------------------------------------
    // Channel
    // -------------------------------------------------------------------------
    // INT falls at (i_in + i_leak) / C from its start level. It is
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
        v_int = start_level((i_in + i_leak) / capacitance(trim), trim);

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
            v_int = start_level(rate, trim);
        end
    end

endmodule
