`include "disciplines.vams"

module channel_model(elec, ref, code, span, trim, half, cath, anod);
    inout elec;
    input ref, code, span, trim, half, cath, anod;
    electrical elec, ref, code, span, trim, half, cath, anod;
    electrical cath_lag, anod_lag;

    // SINK BRANCH S, CURRENT OF EACH BIT IN LEGS A, B AND C
    parameter real s_a0 = 4e-6;
    parameter real s_a1 = 8e-6;
    parameter real s_a2 = 16e-6;
    parameter real s_a3 = 32e-6;
    parameter real s_b0 = 4e-6;
    parameter real s_b1 = 8e-6;
    parameter real s_b2 = 16e-6;
    parameter real s_b3 = 32e-6;
    parameter real s_c0 = 8e-6;
    parameter real s_c1 = 16e-6;
    parameter real s_c2 = 32e-6;
    parameter real s_c3 = 64e-6;

    // FEED BRANCH F
    parameter real f_a0 = 4e-6;
    parameter real f_a1 = 8e-6;
    parameter real f_a2 = 16e-6;
    parameter real f_a3 = 32e-6;
    parameter real f_b0 = 4e-6;
    parameter real f_b1 = 8e-6;
    parameter real f_b2 = 16e-6;
    parameter real f_b3 = 32e-6;
    parameter real f_c0 = 8e-6;
    parameter real f_c1 = 16e-6;
    parameter real f_c2 = 32e-6;
    parameter real f_c3 = 64e-6;

    // MIRROR RATIO, PER RANGE: BASE, TRIM LEGS T0 TO T5 AND THE HALF LEG
    // Each term is given with the feed at code 15 and at code 3 of its range, and follows
    // the square root of the feed (the mirror's overdrive) between and beyond them.
    parameter real base_0 = 0.92125;
    parameter real base_low_0 = 0.92125;
    parameter real t0_0 = 0.0025;
    parameter real t0_low_0 = 0.0025;
    parameter real t1_0 = 0.005;
    parameter real t1_low_0 = 0.005;
    parameter real t2_0 = 0.01;
    parameter real t2_low_0 = 0.01;
    parameter real t3_0 = 0.02;
    parameter real t3_low_0 = 0.02;
    parameter real t4_0 = 0.04;
    parameter real t4_low_0 = 0.04;
    parameter real t5_0 = 0.08;
    parameter real t5_low_0 = 0.08;
    parameter real half_0 = 0.00125;
    parameter real half_low_0 = 0.00125;
    parameter real base_1 = 0.92125;
    parameter real base_low_1 = 0.92125;
    parameter real t0_1 = 0.0025;
    parameter real t0_low_1 = 0.0025;
    parameter real t1_1 = 0.005;
    parameter real t1_low_1 = 0.005;
    parameter real t2_1 = 0.01;
    parameter real t2_low_1 = 0.01;
    parameter real t3_1 = 0.02;
    parameter real t3_low_1 = 0.02;
    parameter real t4_1 = 0.04;
    parameter real t4_low_1 = 0.04;
    parameter real t5_1 = 0.08;
    parameter real t5_low_1 = 0.08;
    parameter real half_1 = 0.00125;
    parameter real half_low_1 = 0.00125;
    parameter real base_2 = 0.92125;
    parameter real base_low_2 = 0.92125;
    parameter real t0_2 = 0.0025;
    parameter real t0_low_2 = 0.0025;
    parameter real t1_2 = 0.005;
    parameter real t1_low_2 = 0.005;
    parameter real t2_2 = 0.01;
    parameter real t2_low_2 = 0.01;
    parameter real t3_2 = 0.02;
    parameter real t3_low_2 = 0.02;
    parameter real t4_2 = 0.04;
    parameter real t4_low_2 = 0.04;
    parameter real t5_2 = 0.08;
    parameter real t5_low_2 = 0.08;
    parameter real half_2 = 0.00125;
    parameter real half_low_2 = 0.00125;

    // OUTPUT RESISTANCE AS AN EARLY VOLTAGE, ELECTRODE AGAINST THE REFERENCE
    parameter real early_sink = 1e4;
    parameter real early_source = 1e4;

    // EDGE CHARGE INTO THE ELECTRODE, PER RANGE AND PHASE
    // A fixed charge (C) and a time shift (s) times the phase current, both signed as the
    // electrode current, so a positive shift lengthens the phase.
    parameter real q_cath_open_0 = 0;
    parameter real shift_cath_open_0 = 0;
    parameter real q_cath_close_0 = 0;
    parameter real shift_cath_close_0 = 0;
    parameter real q_anod_open_0 = 0;
    parameter real shift_anod_open_0 = 0;
    parameter real q_anod_close_0 = 0;
    parameter real shift_anod_close_0 = 0;
    parameter real q_cath_open_1 = 0;
    parameter real shift_cath_open_1 = 0;
    parameter real q_cath_close_1 = 0;
    parameter real shift_cath_close_1 = 0;
    parameter real q_anod_open_1 = 0;
    parameter real shift_anod_open_1 = 0;
    parameter real q_anod_close_1 = 0;
    parameter real shift_anod_close_1 = 0;
    parameter real q_cath_open_2 = 0;
    parameter real shift_cath_open_2 = 0;
    parameter real q_cath_close_2 = 0;
    parameter real shift_cath_close_2 = 0;
    parameter real q_anod_open_2 = 0;
    parameter real shift_anod_open_2 = 0;
    parameter real q_anod_close_2 = 0;
    parameter real shift_anod_close_2 = 0;

    // Each edge charge is released through a first-order lag of the phase enable, whose
    // integral is exactly tau whatever the edge shape, so tau sets only where it lands.
    parameter real tau = 0.5e-6;

    integer code_value, range_value, trim_value, bit0, bit1, bit2, bit3, leg_b, leg_c, half_on;
    integer trim0, trim1, trim2, trim3, trim4, trim5;
    real sink, feed, feed_full, feed_low, position, ratio_full, ratio_low, ratio;
    real en_cath, en_anod, sink_out, source_out;
    real q_cath_open, q_cath_close, q_anod_open, q_anod_close;

    analog begin
        code_value = floor(V(code) + 0.5);
        range_value = floor(V(span) + 0.5);
        trim_value = floor(V(trim) + 0.5);
        code_value = min(max(code_value, 0), 15);
        range_value = min(max(range_value, 0), 2);
        trim_value = min(max(trim_value, 0), 63);

        // DAC BRANCHES
        bit0 = code_value % 2;
        bit1 = (code_value / 2) % 2;
        bit2 = (code_value / 4) % 2;
        bit3 = (code_value / 8) % 2;
        leg_b = range_value >= 1;
        leg_c = range_value >= 2;
        sink = bit0 * (s_a0 + leg_b * s_b0 + leg_c * s_c0) + bit1 * (s_a1 + leg_b * s_b1 + leg_c * s_c1)
            + bit2 * (s_a2 + leg_b * s_b2 + leg_c * s_c2) + bit3 * (s_a3 + leg_b * s_b3 + leg_c * s_c3);
        feed = bit0 * (f_a0 + leg_b * f_b0 + leg_c * f_c0) + bit1 * (f_a1 + leg_b * f_b1 + leg_c * f_c1)
            + bit2 * (f_a2 + leg_b * f_b2 + leg_c * f_c2) + bit3 * (f_a3 + leg_b * f_b3 + leg_c * f_c3);

        // MIRROR RATIO
        feed_full = f_a0 + f_a1 + f_a2 + f_a3 + leg_b * (f_b0 + f_b1 + f_b2 + f_b3) + leg_c * (f_c0 + f_c1 + f_c2 + f_c3);
        feed_low = f_a0 + f_a1 + leg_b * (f_b0 + f_b1) + leg_c * (f_c0 + f_c1);
        position = (sqrt(max(feed, 0)) - sqrt(feed_low)) / (sqrt(feed_full) - sqrt(feed_low));
        half_on = V(half) > 0.5;
        trim0 = trim_value % 2;
        trim1 = (trim_value / 2) % 2;
        trim2 = (trim_value / 4) % 2;
        trim3 = (trim_value / 8) % 2;
        trim4 = (trim_value / 16) % 2;
        trim5 = (trim_value / 32) % 2;
        if (range_value == 0) begin
            ratio_full = base_0 + trim0 * t0_0 + trim1 * t1_0 + trim2 * t2_0 + trim3 * t3_0 + trim4 * t4_0
                + trim5 * t5_0 + half_on * half_0;
            ratio_low = base_low_0 + trim0 * t0_low_0 + trim1 * t1_low_0 + trim2 * t2_low_0 + trim3 * t3_low_0
                + trim4 * t4_low_0 + trim5 * t5_low_0 + half_on * half_low_0;
        end else if (range_value == 1) begin
            ratio_full = base_1 + trim0 * t0_1 + trim1 * t1_1 + trim2 * t2_1 + trim3 * t3_1 + trim4 * t4_1
                + trim5 * t5_1 + half_on * half_1;
            ratio_low = base_low_1 + trim0 * t0_low_1 + trim1 * t1_low_1 + trim2 * t2_low_1 + trim3 * t3_low_1
                + trim4 * t4_low_1 + trim5 * t5_low_1 + half_on * half_low_1;
        end else begin
            ratio_full = base_2 + trim0 * t0_2 + trim1 * t1_2 + trim2 * t2_2 + trim3 * t3_2 + trim4 * t4_2
                + trim5 * t5_2 + half_on * half_2;
            ratio_low = base_low_2 + trim0 * t0_low_2 + trim1 * t1_low_2 + trim2 * t2_low_2 + trim3 * t3_low_2
                + trim4 * t4_low_2 + trim5 * t5_low_2 + half_on * half_low_2;
        end
        ratio = ratio_low + position * (ratio_full - ratio_low);

        // EDGE CHARGE OF THIS RANGE
        if (range_value == 0) begin
            q_cath_open = q_cath_open_0 - shift_cath_open_0 * sink;
            q_cath_close = q_cath_close_0 - shift_cath_close_0 * sink;
            q_anod_open = q_anod_open_0 + shift_anod_open_0 * ratio * feed;
            q_anod_close = q_anod_close_0 + shift_anod_close_0 * ratio * feed;
        end else if (range_value == 1) begin
            q_cath_open = q_cath_open_1 - shift_cath_open_1 * sink;
            q_cath_close = q_cath_close_1 - shift_cath_close_1 * sink;
            q_anod_open = q_anod_open_1 + shift_anod_open_1 * ratio * feed;
            q_anod_close = q_anod_close_1 + shift_anod_close_1 * ratio * feed;
        end else begin
            q_cath_open = q_cath_open_2 - shift_cath_open_2 * sink;
            q_cath_close = q_cath_close_2 - shift_cath_close_2 * sink;
            q_anod_open = q_anod_open_2 + shift_anod_open_2 * ratio * feed;
            q_anod_close = q_anod_close_2 + shift_anod_close_2 * ratio * feed;
        end

        // PHASE CURRENTS
        en_cath = min(max(V(cath), 0), 1);
        en_anod = min(max(V(anod), 0), 1);
        sink_out = sink * (1 + V(elec, ref) / early_sink);
        source_out = ratio * feed * (1 - V(elec, ref) / early_source);
        I(ref, elec) <+ source_out * en_anod - sink_out * en_cath;

        // EDGE CHARGES
        I(cath_lag) <+ V(cath_lag) - en_cath;
        I(cath_lag) <+ ddt(tau * V(cath_lag));
        I(anod_lag) <+ V(anod_lag) - en_anod;
        I(anod_lag) <+ ddt(tau * V(anod_lag));
        I(ref, elec) <+ (q_cath_open * max(en_cath - V(cath_lag), 0) + q_cath_close * max(V(cath_lag) - en_cath, 0)
            + q_anod_open * max(en_anod - V(anod_lag), 0) + q_anod_close * max(V(anod_lag) - en_anod, 0)) / tau;
    end
endmodule
