// Self-checking testbench of the channel controller with a behavioural analog side.
`timescale 1ns / 1ps

module tb_controller;

    localparam real PERIOD = 1000.0;
    localparam real T_MAX = 150000.0;       // phase timer model, the short end of its planned range
    localparam int  CAL_CYCLES = 256;       // settle 64, search 6 x 18, pair 2 x 18, check 6 x 8
    localparam int  PAIR_CYCLES = 36;
    localparam int  SEARCH_CYCLES = 108;

    // STIMULUS
    logic       clk = 1'b0;
    logic       por_n = 1'b0;  // low from time zero with no edge, as from the power-on reset
    logic       en = 1'b0;
    logic [3:0] code = 4'd0;
    logic [1:0] rng = 2'd1;
    logic       ph_cath = 1'b0;
    logic       ph_anod = 1'b0;
    logic       comp;
    wire        cut_cath, cut_anod;

`include "controller_dut.svh"

    // PHASE TIMERS
    // Each timer rises once its gated phase output has been high for T_MAX and falls 1 ns
    // after that output falls. The inertial delay drops shorter phases.
    assign #(T_MAX, 1.0) cut_cath = s_cath;
    assign #(T_MAX, 1.0) cut_anod = anod;

    // CLOCK
    logic clock_run = 1'b1;

    always begin
        #(PERIOD / 2);
        if (clock_run) clk = !clk;
    end

    // FAILURE COUNT
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    endtask

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) fail(what);
    endtask

    // COMPARATOR MODEL
    // The source equals the sink at a balance trim code. The integrator ramp grows as the
    // distance to the balance times the integration time, and the answer has the wrong
    // sign while the integrator is reset and until that product reaches 5.75 LSB us, so
    // half an LSB needs 11.5 us and the end codes a fraction of a microsecond. Noise adds
    // a fresh uniform draw to the distance at each trial.
    localparam int NORMAL = 0, STUCK_LOW = 1, STUCK_HIGH = 2, RANDOM = 3, SQUARE = 4;

    int          comp_mode = NORMAL;
    real         balance = 32.5;
    real         noise = 0.0;             // LSB, half width of the draw
    real         draw = 0.0;
    real         square_period = 16000.0;
    real         square_phase = 0.0;
    int unsigned noise_seed = 31;
    int unsigned comp_seed = 20261222;
    realtime     reset_fall = 0.0;
    real         distance;

    // A comparator whose output is noise gives a fresh bit each cycle, between sampling edges.
    logic noise_bit = 1'b0;

    always @(negedge clk) noise_bit = $urandom(comp_seed) >> 31;

    always @(negedge int_rst) begin
        reset_fall = $realtime;
        draw = noise * (($urandom(noise_seed) % 20001) / 10000.0 - 1.0);
    end

    always begin
        #50;
        case (comp_mode)
            STUCK_LOW:  comp = 1'b0;
            STUCK_HIGH: comp = 1'b1;
            RANDOM:     comp = noise_bit;
            SQUARE:     comp = ($realtime + square_phase
                                - square_period * $floor(($realtime + square_phase) / square_period))
                               < square_period / 2.0;
            default: begin
                distance = trim - balance + draw;
                if (cal_on !== 1'b1) comp = 1'b0;
                else if (int_rst || (distance < 0.0 ? -distance : distance) * ($realtime - reset_fall) < 5750.0)
                    comp = !(distance < 0.0);
                else comp = (distance < 0.0);
            end
        endcase
    end

    // UNKNOWN OUTPUTS
    logic [41:0] unknown_seen = '0;
    logic        watch_unknown = 1'b0;

    always begin
        #10;
        if (watch_unknown && ^outputs === 1'bx)
            for (int i = 0; i < 42; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_seen[i] = 1'b1;
    end

    // PHASE MONITOR
    // Every delivered anodic phase must follow a delivered cathodic phase, start and end
    // with its enable, and carry the cathodic phase's switch setting and width. A phase
    // closed by its timer owes nothing.
    logic        strict = 1'b1;  // cleared where a case overlaps the enables on purpose
    logic [1:0]  range_expected = 2'd0;
    logic [5:0]  trim_expected = 6'd0;
    logic [3:0]  code_at_rise;
    realtime     cath_edge = 0.0, anod_edge = 0.0;
    realtime     cath_start = 0.0, cath_width = 0.0, anod_start = 0.0, anod_width = 0.0;
    realtime     longest_phase = 0.0;
    int          cath_phases = 0, anod_phases = 0, cuts = 0;
    logic        owed_model = 1'b0;
    wire  [19:0] setting = {sel_a, sel_b, sel_c, trim, half, bias_on};
    logic [19:0] cath_setting;

    function automatic logic [19:0] setting_for(input logic [3:0] level, input logic [1:0] range_value,
                                               input logic [5:0] trim_value);
        logic [3:0] b_leg, c_leg;
        b_leg = (range_value != 2'd0) ? level : 4'h0;
        c_leg = (range_value == 2'd2) ? level : 4'h0;
        return {level, b_leg, c_leg, trim_value, 1'b1, 1'b1};
    endfunction

    always @(posedge ph_cath) begin
        cath_edge    = $realtime;
        code_at_rise = code;
    end

    always @(posedge ph_anod) anod_edge = $realtime;

    always @(posedge cut_cath or posedge cut_anod) begin
        cuts++;
        owed_model = 1'b0;
    end

    always @(posedge s_cath) begin
        cath_phases++;
        cath_start = $realtime;
        if (owed_model) fail("cathodic phase while an anodic phase is owed");
        if (strict && $realtime - cath_edge > 0.5) fail("cathodic phase started after its enable");
    end

    always @(posedge s_cath) begin
        #1;
        cath_setting = setting;
        if (setting !== setting_for(code_at_rise, range_expected, trim_expected))
            fail($sformatf("cathodic setting %h, expected %h", setting,
                           setting_for(code_at_rise, range_expected, trim_expected)));
        if (!(f_on && m_on && cal_done) || s_cal) fail("cathodic phase outside the armed state");
    end

    always @(negedge s_cath) begin
        cath_width = $realtime - cath_start;
        if (cath_width > longest_phase) longest_phase = cath_width;
        if (!cut_cath) owed_model = 1'b1;
        if (strict && ph_cath) fail("cathodic phase cut short");
    end

    always @(posedge anod) begin
        anod_phases++;
        anod_start = $realtime;
        if (!owed_model) fail("lone anodic phase");
        if (strict && $realtime - anod_edge > 0.5) fail("anodic phase started after its enable");
    end

    always @(posedge anod) begin
        #1;
        if (setting !== cath_setting)
            fail($sformatf("anodic setting %h differs from cathodic %h", setting, cath_setting));
        if (!(f_on && m_on) || m_cal) fail("anodic phase without the mirror on");
    end

    always @(negedge anod) begin
        anod_width = $realtime - anod_start;
        if (anod_width > longest_phase) longest_phase = anod_width;
        if (strict && ph_anod) fail("anodic phase cut short");
        if (strict && (anod_width - cath_width > 1.0 || cath_width - anod_width > 1.0))
            fail($sformatf("anodic width %0.0f ns, cathodic %0.0f ns", anod_width, cath_width));
    end

    // The legs carry current only while F is on (a pulse or a calibration), so that S
    // never sinks from the precharge node between pulses.
    always @(negedge f_on) begin
        #1;
        if (sel_a != 0 || sel_b != 0 || sel_c != 0) fail("legs selected with F off");
    end

    // The pulse closes when an enable that carried its anodic phase falls.
    int anod_phases_closed = 0;

    always @(negedge ph_anod) begin
        if (anod_phases != anod_phases_closed) owed_model = 1'b0;
        anod_phases_closed = anod_phases;
    end

    always @(setting) begin
        if (s_cath && $realtime - cath_start > 0.5) fail("setting moved inside a cathodic phase");
        if (anod && $realtime - anod_start > 0.5) fail("setting moved inside an anodic phase");
        if (owed_model && !s_cath && !anod && por_n && !cut_anod)
            fail("setting moved while an anodic phase was owed");
    end

    // Combinational rules, sampled off the integer-ns stimulus edges
    always begin
        #9.75;
        if (por_n === 1'b1) begin
            if (s_cath && !(ph_cath && !ph_anod)) fail("cathodic switch without its enable alone");
            if (anod && !(ph_anod && !ph_cath)) fail("anodic switch without its enable alone");
            if ((s_cath || anod) && (s_cal || m_cal || !bias_on)) fail("phase during calibration");
            if (owed_model && !(f_on && m_on && bias_on)) fail("mirror off while an anodic phase is owed");
        end
        #0.25;
    end

    // EDGE TIMES
    realtime bias_rise = 0.0, bias_fall = 0.0, done_rise = 0.0, cal_rise = 0.0, en_rise = 0.0;
    int      done_rises = 0, bias_falls = 0, bias_rises = 0;

    always @(posedge en) en_rise = $realtime;
    always @(posedge bias_on) begin bias_rise = $realtime; bias_rises++; end
    always @(negedge bias_on) begin bias_fall = $realtime; bias_falls++; end
    always @(posedge cal_done) begin done_rise = $realtime; done_rises++; end
    always @(posedge cal_on) cal_rise = $realtime;

    // INTEGRATOR RESET MONITOR
    // Search and verifying trials reset for 4 cycles and integrate 14 (the settle adds 64
    // to the first reset), check trials reset for 2 and integrate 6. The reset is already
    // closed when a calibration starts, so the first reset counts from the bias.
    realtime reset_rise = 0.0, reset_length = 0.0, trial_end = 0.0;
    int      searches = 0, check_trials = 0;

    always @(posedge int_rst) begin
        reset_rise = $realtime;
        trial_end  = $realtime;
        #1;
        if (cal_on && (s_cal || cal_done) && trial_end - cal_rise > 1.0 && reset_fall > cal_rise) begin
            if (reset_length > 1999.0 && reset_length < 2001.0) begin
                if (trial_end - reset_fall < 5999.0 || trial_end - reset_fall > 6001.0)
                    fail($sformatf("check trial integrated for %0.0f ns", trial_end - reset_fall));
            end else if (trial_end - reset_fall < 13999.0 || trial_end - reset_fall > 14001.0)
                fail($sformatf("integrate and decide took %0.0f ns", trial_end - reset_fall));
        end
    end

    always @(negedge int_rst) begin
        if (por_n === 1'b1 && reset_rise > 0.0 && cal_on) begin
            reset_length = $realtime - ((reset_rise > cal_rise) ? reset_rise : cal_rise);
            if (reset_length > 67999.0 && reset_length < 68001.0) searches++;
            else if (reset_length > 1999.0 && reset_length < 2001.0) check_trials++;
            else if (reset_length < 3999.0 || reset_length > 4001.0)
                fail($sformatf("integrator reset lasted %0.0f ns", reset_length));
        end
    end

    // INTEGRATOR PARK MONITOR
    // The integrator must never be powered down with its reset open, or its output rests
    // wherever the last trial left it. After a calibration the reset closes with CAL_DONE
    // and the integrator stays powered for 4 more cycles, so it settles to the reference.
    localparam real PARK_NS = 4000.0;

    logic    por_seen = 1'b0;
    realtime cal_fall = 0.0;
    int      parks = 0;

    always @(posedge clk) begin
        #1;
        if (por_seen && por_n === 1'b1 && cal_on === 1'b0 && int_rst !== 1'b1)
            fail("integrator powered down with its reset open");
        por_seen = (por_n === 1'b1);
    end

    always @(negedge cal_on) begin
        cal_fall = $realtime;
        if (por_n === 1'b1 && cal_done === 1'b1) begin
            parks++;
            if (int_rst !== 1'b1 || cal_fall - done_rise < PARK_NS - 1.0 || cal_fall - done_rise > PARK_NS + 1.0)
                fail($sformatf("integrator powered down %0.0f ns after CAL_DONE, reset %b",
                               cal_fall - done_rise, int_rst));
        end
    end

    // HELPERS
    // ports by reference are missing in Icarus, so the wait is a macro
    real waited;

`define WAIT_FOR(SIGNAL, VALUE, TIMEOUT, WHAT) \
    begin \
        waited = 0.0; \
        while ((SIGNAL) !== (VALUE) && waited < (TIMEOUT)) begin #10; waited += 10.0; end \
        if ((SIGNAL) !== (VALUE)) fail({"timed out waiting for ", WHAT}); \
    end

    task automatic power_on_reset();
        ph_cath = 1'b0;
        ph_anod = 1'b0;
        #333 por_n = 1'b0;
        #2000;
        check(outputs === 42'd0, "outputs not cleared by por_n");
        por_n = 1'b1;
        #1000;
        owed_model = 1'b0;
    endtask

    // en rises 137 ns after a clock edge; calibration must start on the third edge and end
    // CAL_CYCLES later
    task automatic calibrate(input real balance_value, input logic [1:0] range_value, input int trim_value);
        int checks_before;
        balance = balance_value;
        rng     = range_value;
        checks_before = check_trials;
        @(posedge clk);
        #137;
        en = 1'b1;
        `WAIT_FOR(bias_on, 1'b1, 5000.0, "bias_on")
        check(bias_rise - en_rise > 2000.0 && bias_rise - en_rise < 3000.0, "calibration start not 3 edges after en");
        #92000;
        check(cal_on && s_cal && m_cal && f_on && m_on && int_rst === 1'b0 && !half && !cal_done,
              "switches during the search");
        check(sel_a == 4'hF && sel_b == ((range_value != 0) ? 4'hF : 4'h0) && sel_c == ((range_value == 2) ? 4'hF : 4'h0),
              "calibration code is not 15 of the range");
        `WAIT_FOR(cal_done, 1'b1, 300000.0, "cal_done")
        check(done_rise - bias_rise > CAL_CYCLES * PERIOD - 1.0 && done_rise - bias_rise < CAL_CYCLES * PERIOD + 1.0,
              $sformatf("calibration took %0.0f ns", done_rise - bias_rise));
        check(check_trials - checks_before == 6, $sformatf("%0d check trials", check_trials - checks_before));
        check(trim == trim_value[5:0], $sformatf("trim %0d, expected %0d", trim, trim_value));
        #1;
        check(half && bias_on && cal_on && int_rst && !s_cal && !m_cal && !f_on && !m_on,
              "switches after calibration");
        range_expected = range_value;
        trim_expected  = trim_value[5:0];
    endtask

    task automatic pulse(input int cath_ns, input int gap_ns, input int anod_ns);
        ph_cath = 1'b1;
        #(cath_ns);
        ph_cath = 1'b0;
        #(gap_ns);
        ph_anod = 1'b1;
        #(anod_ns);
        ph_anod = 1'b0;
    endtask

    task automatic power_down();
        en = 1'b0;
        `WAIT_FOR(bias_on, 1'b0, 20000.0, "power-down")
        check(!cal_done && !half && !cal_on && int_rst && !s_cath && !anod && !f_on && !m_on
              && sel_a == 0 && sel_b == 0 && sel_c == 0, "outputs after power-down");
        #5000;
    endtask

    task automatic expect_phases(input int cath_before, input int anod_before, input int cath_added,
                                 input int anod_added, input string what);
        check(cath_phases - cath_before == cath_added && anod_phases - anod_before == anod_added,
              $sformatf("%s: %0d cathodic and %0d anodic phases, expected %0d and %0d", what,
                        cath_phases - cath_before, anod_phases - anod_before, cath_added, anod_added));
    endtask

    // One enable that either ends in CAL_DONE or is refused. A refused calibration must
    // leave the calibration current off and CAL_DONE low while en stays high.
    task automatic enable_once(output logic accepted);
        @(posedge clk);
        #137 en = 1'b1;
        `WAIT_FOR(bias_on, 1'b1, 5000.0, "bias_on")
        waited = 0.0;
        while (cal_done !== 1'b1 && bias_on === 1'b1 && waited < 700000.0) begin #100; waited += 100.0; end
        accepted = (cal_done === 1'b1);
        if (!accepted) begin
            check(bias_on === 1'b0, "calibration neither done nor refused");
            #3000;
            check(!cal_done && !bias_on && !cal_on && !s_cal && !m_cal && int_rst && !f_on && !m_on,
                  "outputs of a refused calibration");
        end
        en = 1'b0;
        `WAIT_FOR(bias_on, 1'b0, 20000.0, "power-down after an enable")
        #3000;
    endtask

    // PULSE TRAIN
    logic train_on = 1'b0;

    always begin
        wait (train_on);
        ph_cath = 1'b1;
        #20011;
        ph_cath = 1'b0;
        #8003;
        ph_anod = 1'b1;
        #20011;
        ph_anod = 1'b0;
        #11977;
    end

    // CASES
    int      cath_before, anod_before, bias_falls_before, bias_rises_before, done_rises_before;
    int      searches_before, cuts_before, early;
    realtime mark, cal_time, cal_retry_time;
    logic    accepted;
    int      random_enables = 0, random_accepts = 0;
    int      square_enables = 0, square_accepts = 0;
    int      stuck_enables = 0, stuck_accepts = 0;
    int      stepped_calibrations = 0;
    int      parks_before;

    initial begin
        // power-up: registers are unknown until the first clk edge under por_n
        #2000 watch_unknown = 1'b1;
        #3000;
        check(outputs === 42'd0, "outputs while por_n is held low at power-up");
        ph_cath = 1'b1;
        #3000 ph_anod = 1'b1;
        #3000 ph_cath = 1'b0;
        #3000 ph_anod = 1'b0;
        check(outputs === 42'd0, "phase enables passed while por_n was low");
        #1000 por_n = 1'b1;
        #20000;
        check(outputs === 42'b100, "outputs after release with en low, integrator reset closed");

        // normal calibration to several balances and ranges
        $display("case: calibration targets");
        calibrate(32.5, 2'd1, 32);
        cal_time = done_rise - en_rise;
        code = 4'd15;
        pulse(20000, 10000, 20000);
        #10000;
        power_down();
        calibrate(17.5, 2'd0, 17);
        code = 4'd6;
        pulse(30000, 5000, 30000);
        #10000;
        power_down();
        calibrate(45.5, 2'd2, 45);
        code = 4'd11;
        pulse(10000, 20000, 10000);
        #10000;
        power_down();
        calibrate(1.5, 2'd1, 1);
        power_down();
        calibrate(61.5, 2'd1, 61);
        power_down();

        // the integrator is parked in reset before it is powered down, and a pulse that opens
        // during the park takes its own code, not the calibration code
        $display("case: integrator park");
        parks_before = parks;
        calibrate(26.5, 2'd1, 26);
        code = 4'd5;
        check(cal_on && int_rst, "integrator not held in reset at CAL_DONE");
        cath_before = cath_phases;
        anod_before = anod_phases;
        ph_cath = 1'b1;
        #10 check(cal_on && sel_a == 4'd5 && sel_b == 4'd5 && s_cath, "pulse during the park");
        #(PARK_NS) check(!cal_on && int_rst, "integrator not powered down in reset after the park");
        #15990 ph_cath = 1'b0;
        #2000 ph_anod = 1'b1;
        #20000 ph_anod = 1'b0;
        expect_phases(cath_before, anod_before, 1, 1, "pulse during the park");
        check(parks - parks_before == 1, "no park after calibration");
        power_down();
        check(int_rst && !cal_on, "integrator reset open while idle");
        @(posedge clk);
        #137 en = 1'b1;
        `WAIT_FOR(cal_on, 1'b1, 5000.0, "cal_on")
        #1 check(int_rst, "integrator reset open at calibration start");
        `WAIT_FOR(int_rst, 1'b0, 70000.0, "first integration")
        check($realtime - cal_rise > 67990.0 && $realtime - cal_rise < 68010.0,
              $sformatf("first reset lasted %0.0f ns", $realtime - cal_rise));
        `WAIT_FOR(cal_done, 1'b1, 300000.0, "cal_done after the park case")
        power_down();

        // an end-code result is rejected and the search runs once more, without the settle
        $display("case: end codes");
        for (int end_code = 0; end_code < 2; end_code++) begin
            done_rises_before = done_rises;
            searches_before = searches;
            balance = end_code ? 63.5 : 0.5;
            rng = 2'd1;
            @(posedge clk);
            #137 en = 1'b1;
            `WAIT_FOR(bias_on, 1'b1, 5000.0, "bias_on")
            #((64 + SEARCH_CYCLES) * PERIOD + 500.0);
            check(cal_on && !cal_done && trim == 6'b100000, "end code accepted");
            balance = 20.5;
            `WAIT_FOR(cal_done, 1'b1, 300000.0, "cal_done after a rejected search")
            check(done_rise - bias_rise > (CAL_CYCLES + SEARCH_CYCLES) * PERIOD - 1.0
                  && done_rise - bias_rise < (CAL_CYCLES + SEARCH_CYCLES) * PERIOD + 1.0, "second search timing");
            check(trim == 6'd20 && done_rises - done_rises_before == 1 && searches - searches_before == 1,
                  "trim after a rejected search");
            power_down();
        end

        // comparator dead for the first half of a search, as with VDD rising late: the
        // result is no end code, so the verifying pairs reject it, stepped once, and the
        // search runs again
        $display("case: comparator alive in mid-search");
        done_rises_before = done_rises;
        balance = 33.5;
        rng = 2'd1;
        comp_mode = STUCK_LOW;
        @(posedge clk);
        #137 en = 1'b1;
        `WAIT_FOR(bias_on, 1'b1, 5000.0, "bias_on")
        #120000 comp_mode = NORMAL;
        #(208000.0 - 120000.0 + 500.0);
        check(cal_on && !cal_done, "a search with dead early decisions was accepted");
        `WAIT_FOR(cal_done, 1'b1, 300000.0, "cal_done after a rejected verification")
        check(done_rise - bias_rise > (CAL_CYCLES + SEARCH_CYCLES + 2 * PAIR_CYCLES) * PERIOD - 1.0
              && done_rise - bias_rise < (CAL_CYCLES + SEARCH_CYCLES + 2 * PAIR_CYCLES) * PERIOD + 1.0,
              $sformatf("timing after a rejected verification: %0.0f ns", done_rise - bias_rise));
        check(trim == 6'd33 && done_rises - done_rises_before == 1, "trim after a rejected verification");
        power_down();

        // a balance that moves between the search and the verification: one failed pair,
        // one step down or up, no repeat of the search
        $display("case: one failed verification");
        for (int direction = 0; direction < 2; direction++) begin
            done_rises_before = done_rises;
            balance = direction ? 30.5 : 32.5;
            rng = 2'd1;
            @(posedge clk);
            #137 en = 1'b1;
            `WAIT_FOR(bias_on, 1'b1, 5000.0, "bias_on")
            #((64 + SEARCH_CYCLES) * PERIOD + 500.0);
            check(trim == (direction ? 6'd30 : 6'd32), "search result before the balance moved");
            balance = 31.5;
            `WAIT_FOR(cal_done, 1'b1, 300000.0, "cal_done after one failed verification")
            check(done_rise - bias_rise > (CAL_CYCLES + PAIR_CYCLES) * PERIOD - 1.0
                  && done_rise - bias_rise < (CAL_CYCLES + PAIR_CYCLES) * PERIOD + 1.0,
                  $sformatf("one failed verification took %0.0f ns", done_rise - bias_rise));
            check(trim == 6'd31 && done_rises - done_rises_before == 1, "trim after one failed verification");
            if (done_rise - en_rise > cal_retry_time) cal_retry_time = done_rise - en_rise;
            range_expected = 2'd1;
            trim_expected = 6'd31;
            code = 4'd15;
            #3000;
            cath_before = cath_phases;
            anod_before = anod_phases;
            pulse(20000, 10000, 20000);
            expect_phases(cath_before, anod_before, 1, 1, "pulse after one failed verification");
            power_down();
        end

        // a pair whose readings contradict each other (the lower code reads the source
        // stronger, the upper the sink) is never stepped: the search runs once more
        $display("case: contradicting verification");
        done_rises_before = done_rises;
        searches_before = searches;
        balance = 32.5;
        rng = 2'd1;
        @(posedge clk);
        #137 en = 1'b1;
        `WAIT_FOR(bias_on, 1'b1, 5000.0, "bias_on")
        #((64 + SEARCH_CYCLES) * PERIOD + 500.0);
        balance = 31.5;
        #(18 * PERIOD);
        balance = 33.5;
        `WAIT_FOR(cal_done, 1'b1, 300000.0, "cal_done after a contradicting verification")
        check(done_rise - bias_rise > (CAL_CYCLES + SEARCH_CYCLES + PAIR_CYCLES) * PERIOD - 1.0
              && done_rise - bias_rise < (CAL_CYCLES + SEARCH_CYCLES + PAIR_CYCLES) * PERIOD + 1.0,
              $sformatf("contradicting verification: calibration took %0.0f ns", done_rise - bias_rise));
        check(trim == 6'd33 && done_rises - done_rises_before == 1 && searches - searches_before == 1,
              "trim after a contradicting verification");
        power_down();

        // balance exactly on a trim code with comparator noise: that code is a coin flip in
        // every trial, yet each enable must calibrate in one pass to it or the code below
        $display("case: balance on a trim step with noise");
        balance = 31.0;
        noise = 0.4;
        rng = 2'd1;
        for (int trial = 0; trial < 32; trial++) begin
            done_rises_before = done_rises;
            searches_before = searches;
            @(posedge clk);
            #137 en = 1'b1;
            `WAIT_FOR(cal_done, 1'b1, 300000.0, "cal_done with the balance on a step")
            check(done_rises - done_rises_before == 1 && searches - searches_before == 1 && bias_on,
                  "balance on a step did not calibrate in one pass");
            check(trim == 6'd30 || trim == 6'd31, $sformatf("trim %0d with the balance at 31.0", trim));
            if (done_rise - bias_rise > CAL_CYCLES * PERIOD + 1.0) begin
                stepped_calibrations++;
                check(done_rise - bias_rise < (CAL_CYCLES + PAIR_CYCLES) * PERIOD + 1.0,
                      "calibration with the balance on a step took more than one step");
                if (done_rise - en_rise > cal_retry_time) cal_retry_time = done_rise - en_rise;
            end
            power_down();
        end
        noise = 0.0;
        $display("balance on a step: %0d of 32 calibrations stepped", stepped_calibrations);
        check(stepped_calibrations > 0, "no calibration with the balance on a step needed a step");

        // stuck comparator, with phases pulsed meanwhile: two searches, then the channel
        // idles with the calibration current off until en falls
        $display("case: stuck comparator");
        for (int mode = STUCK_LOW; mode <= STUCK_HIGH; mode++) begin
            comp_mode = mode;
            done_rises_before = done_rises;
            searches_before = searches;
            bias_rises_before = bias_rises;
            cath_before = cath_phases;
            anod_before = anod_phases;
            rng = 2'd2;
            en = 1'b1;
            train_on = 1'b1;
            #400000;
            train_on = 1'b0;
            #70000;
            check(done_rises == done_rises_before && !cal_done, "cal_done with a stuck comparator");
            check(searches - searches_before == 1 && bias_rises - bias_rises_before == 1,
                  "searches with a stuck comparator");
            check(!bias_on && !cal_on && !s_cal && !m_cal && !f_on && !m_on,
                  "calibration current on after a refused calibration");
            expect_phases(cath_before, anod_before, 0, 0, "stuck comparator");
            power_down();
        end
        comp_mode = NORMAL;

        // comparators that do not compare, counted over many enables
        $display("case: random comparator");
        comp_mode = RANDOM;
        for (int trial = 0; trial < 640; trial++) begin
            enable_once(accepted);
            random_enables++;
            if (accepted) random_accepts++;
        end

        $display("case: square-wave comparator");
        comp_mode = SQUARE;
        for (int period = 0; period < 9; period++) begin
            case (period)
                0: square_period = 2000.0;
                1: square_period = 5000.0;
                2: square_period = 8000.0;
                3: square_period = 13000.0;
                4: square_period = 16000.0;
                5: square_period = 24000.0;
                6: square_period = 36000.0;
                7: square_period = 50000.0;
                default: square_period = 100000.0;
            endcase
            for (int phase = 0; phase < 16; phase++) begin
                square_phase = square_period * phase / 16.0 + 37.0;
                enable_once(accepted);
                square_enables++;
                if (accepted) square_accepts++;
            end
        end

        $display("case: stuck comparator, repeated enables");
        for (int trial = 0; trial < 32; trial++) begin
            comp_mode = (trial % 2) ? STUCK_HIGH : STUCK_LOW;
            enable_once(accepted);
            stuck_enables++;
            if (accepted) stuck_accepts++;
        end
        comp_mode = NORMAL;
        // range 3 keeps the channel idle
        $display("case: range 3");
        rng = 2'd3;
        en = 1'b1;
        #200000;
        check(!bias_on && !cal_done && !cal_on && sel_a == 0, "range 3 not idle");
        en = 1'b0;
        #5000;
        calibrate(30.5, 2'd2, 30);
        rng = 2'd3;
        #10000;
        check(cal_done && sel_a == 0 && sel_c == 0, "legs selected while armed between pulses");
        pulse(15000, 5000, 15000);  // the cathodic setting check holds the latched range 2
        power_down();
        en = 1'b1;
        #20000;
        check(!bias_on, "range 3 started a calibration");
        rng = 2'd2;
        `WAIT_FOR(cal_done, 1'b1, 300000.0, "cal_done when range 3 is left")
        power_down();

        // pulse train running while en rises, en swept across the pulse period
        $display("case: en rising into a pulse train");
        for (int step = 0; step < 16; step++) begin
            power_on_reset();
            balance = 27.5;
            rng = 2'd1;
            code = 4'd13;
            range_expected = 2'd1;
            trim_expected = 6'd27;
            cath_before = cath_phases;
            anod_before = anod_phases;
            train_on = 1'b1;
            #(1000 + step * 3751);
            en = 1'b1;
            `WAIT_FOR(cal_done, 1'b1, 300000.0, "cal_done under a pulse train")
            #180000;
            train_on = 1'b0;
            #70000;
            check(cath_phases - cath_before >= 2 && cath_phases - cath_before == anod_phases - anod_before
                  && !owed_model, $sformatf("pulse train, en at step %0d: phases unbalanced", step));
            power_down();
        end

        // en falling inside a cathodic phase, in the gap, and just before a phase
        $display("case: en falling");
        for (int where = 0; where < 3; where++) begin
            calibrate(40.5, 2'd1, 40);
            code = 4'd9;
            #7000;
            cath_before = cath_phases;
            anod_before = anod_phases;
            bias_falls_before = bias_falls;
            if (where == 2) begin
                #100 en = 1'b0;
                #400;
                pulse(20000, 10000, 20000);
                expect_phases(cath_before, anod_before, 0, 0, "en fell 400 ns before the phase");
            end else begin
                ph_cath = 1'b1;
                if (where == 0) begin #10000 en = 1'b0; code = 4'd2; #10000; end
                else #20000;
                ph_cath = 1'b0;
                if (where == 1) begin #3000 en = 1'b0; code = 4'd2; #7000; end
                else #10000;
                check(bias_on && cal_done && f_on && m_on, "channel did not hold for the owed phase");
                ph_anod = 1'b1;
                #20000;
                ph_anod = 1'b0;
                mark = $realtime;
                expect_phases(cath_before, anod_before, 1, 1, "en falling during a pulse");
                check(bias_falls == bias_falls_before, "bias fell before the owed phase ended");
                `WAIT_FOR(bias_on, 1'b0, 10000.0, "power-down after the owed phase")
                check(!cal_done && bias_fall > mark, "power-down after the owed phase");
                cath_before = cath_phases;
                pulse(20000, 10000, 20000);
                expect_phases(cath_before, anod_before + 1, 0, 0, "pulse after en fell");
            end
            power_down();
        end

        // en falling then rising again while a phase is owed: recalibration waits
        $display("case: en falling and rising while owed");
        for (int where = 0; where < 2; where++) begin
            calibrate(40.5, 2'd1, 40);
            code = 4'd9;
            #7000;
            cath_before = cath_phases;
            anod_before = anod_phases;
            bias_falls_before = bias_falls;
            ph_cath = 1'b1;
            #20000 ph_cath = 1'b0;
            #2000 en = 1'b0;
            rng = 2'd2;
            balance = 22.5;
            code = 4'd3;
            if (where == 0) begin
                #6000 en = 1'b1;
                #4000 ph_anod = 1'b1;
                #20000 ph_anod = 1'b0;
            end else begin
                #10000 ph_anod = 1'b1;
                #8000 en = 1'b1;
                #12000 ph_anod = 1'b0;
            end
            mark = $realtime;
            expect_phases(cath_before, anod_before, 1, 1, "en low and high again while owed");
            check(cal_rise < mark - 30000.0, "calibration started while a phase was owed");
            `WAIT_FOR(cal_on, 1'b1, 10000.0, "deferred recalibration")
            check(cal_rise > mark && bias_falls == bias_falls_before, "deferred recalibration start");
            `WAIT_FOR(cal_done, 1'b1, 300000.0, "cal_done after a deferred recalibration")
            check(trim == 6'd22 && sel_a == 0 && sel_c == 0, "trim or leg selection after a deferred recalibration");
            range_expected = 2'd2;
            trim_expected = 6'd22;
            #3000;
            pulse(15000, 5000, 15000);
            expect_phases(cath_before, anod_before, 2, 2, "pulse after the deferred recalibration");
            power_down();
        end

        // code changed inside a pulse
        $display("case: code changed inside a pulse");
        calibrate(36.5, 2'd1, 36);
        code = 4'd12;
        #5000;
        cath_before = cath_phases;
        anod_before = anod_phases;
        ph_cath = 1'b1;
        #5000 code = 4'd3;
        #15000 ph_cath = 1'b0;
        #5000 code = 4'd5;
        #5000 ph_anod = 1'b1;
        #5000 code = 4'd7;
        #15000 ph_anod = 1'b0;
        #1 check(sel_a == 0 && sel_b == 0 && sel_c == 0, "legs still selected after the pulse");
        #5000;
        pulse(20000, 10000, 20000);
        check(cath_setting[19:8] == {4'd7, 4'd7, 4'd0}, "next pulse did not take the new code");
        expect_phases(cath_before, anod_before, 2, 2, "code changed inside a pulse");
        power_down();

        // clk stopped while a phase is owed
        $display("case: clock stopped");
        for (int where = 0; where < 2; where++) begin
            calibrate(12.5, 2'd0, 12);
            code = 4'd10;
            #5000;
            cath_before = cath_phases;
            anod_before = anod_phases;
            ph_cath = 1'b1;
            if (where == 0) begin
                #5000 clock_run = 1'b0;
                #15000 ph_cath = 1'b0;
            end else begin
                #20000 ph_cath = 1'b0;
                #3000 clock_run = 1'b0;
            end
            #1000 en = 1'b0;
            #6000 ph_anod = 1'b1;
            #20000 ph_anod = 1'b0;
            expect_phases(cath_before, anod_before, 1, 1, "clock stopped while owed");
            #5000;
            pulse(20000, 10000, 20000);
            expect_phases(cath_before, anod_before, 1, 1, "pulse with en low and the clock stopped");
            check(bias_on, "bias dropped with the clock stopped");
            clock_run = 1'b1;
            `WAIT_FOR(bias_on, 1'b0, 10000.0, "power-down once the clock runs")
            #5000;
        end

        // both enables high
        $display("case: both enables high");
        calibrate(50.5, 2'd2, 50);
        code = 4'd5;
        #5000;
        strict = 1'b0;
        cath_before = cath_phases;
        anod_before = anod_phases;
        ph_anod = 1'b1;
        #5000 ph_cath = 1'b1;
        #5000 ph_anod = 1'b0;
        #10000 ph_cath = 1'b0;
        #5000;
        expect_phases(cath_before, anod_before, 0, 0, "cathodic enable rising under the anodic one");
        check(!f_on && !m_on, "pulse opened under the anodic enable");
        ph_anod = 1'b1;
        #20000 ph_anod = 1'b0;
        expect_phases(cath_before, anod_before, 0, 0, "lone anodic phase");

        // An anodic enable that overlaps the end of the cathodic one passes for the rest of
        // its width, so both phases lose the overlap and stay equal.
        ph_cath = 1'b1;
        #10000 ph_anod = 1'b1;
        #1 check(!s_cath && !anod, "current with both enables high");
        #9999 ph_cath = 1'b0;
        #1 check(anod, "anodic phase dropped after overlapping enables");
        #9999 ph_anod = 1'b0;
        #1;
        expect_phases(cath_before, anod_before, 1, 1, "enables overlapping");
        check(anod_width - cath_width < 1.0 && cath_width - anod_width < 1.0,
              $sformatf("overlapping enables: anodic %0.0f ns, cathodic %0.0f ns", anod_width, cath_width));
        check(!f_on && !m_on, "pulse not closed by the overlapping anodic enable");
        #5000 ph_anod = 1'b1;
        #5000 ph_cath = 1'b1;
        #1 check(!s_cath && !anod, "current with both enables high in a lone anodic enable");
        #4999 ph_cath = 1'b0;
        #5000 ph_anod = 1'b0;
        #1 check(!f_on && !m_on, "pulse opened inside a lone anodic enable");
        expect_phases(cath_before, anod_before, 1, 1, "cathodic enable inside an anodic one");
        #5000;
        strict = 1'b1;
        cath_before = cath_phases;
        anod_before = anod_phases;
        pulse(20000, 10000, 20000);
        expect_phases(cath_before, anod_before, 1, 1, "pulse after overlapping enables");
        power_down();

        // the ph_cath fall and the ph_anod rise in either order within a few ns
        $display("case: phase edges racing");
        calibrate(29.5, 2'd1, 29);
        code = 4'd11;
        #5000;
        // lead 0 and 1: zero gap in both statement orders, 2 and 3: ph_anod 1 and 5 ns early
        for (int lead = 0; lead < 4; lead++) begin
            early = (lead < 2) ? 0 : ((lead == 2) ? 1 : 5);
            strict = 1'b0;
            cath_before = cath_phases;
            anod_before = anod_phases;
            for (int repeat_index = 0; repeat_index < 3; repeat_index++) begin
                ph_cath = 1'b1;
                if (lead == 0) begin
                    #20000 ph_cath = 1'b0;
                    ph_anod = 1'b1;
                end else begin
                    #(20000 - early) ph_anod = 1'b1;
                    #(early) ph_cath = 1'b0;
                end
                #1 check(anod && !s_cath, $sformatf("anodic phase dropped, ph_anod %0d ns early", early));
                #(19999 - early) ph_anod = 1'b0;
                #1;
                check(!f_on && !m_on && !anod, "pulse not closed after racing edges");
                check(anod_width - cath_width < 1.0 && cath_width - anod_width < 1.0,
                      $sformatf("racing edges: anodic %0.0f ns, cathodic %0.0f ns", anod_width, cath_width));
                #9999;
            end
            expect_phases(cath_before, anod_before, 3, 3, "racing phase edges");
        end
        strict = 1'b1;
        cath_before = cath_phases;
        anod_before = anod_phases;
        pulse(20000, 10000, 20000);
        expect_phases(cath_before, anod_before, 1, 1, "pulse after racing edges");
        power_down();

        // a phase held past the timer, with the clock stopped: the pulse closes on chip
        // and nothing passes until en falls and rises again
        $display("case: held phase cut by its timer");
        for (int held = 0; held < 3; held++) begin
            calibrate(32.5, 2'd1, 32);
            code = 4'd15;
            #5000;
            strict = 1'b0;
            cuts_before = cuts;
            cath_before = cath_phases;
            anod_before = anod_phases;
            if (held == 0) begin
                ph_cath = 1'b1;
                #5000 clock_run = 1'b0;
                #395000;
                check(!s_cath && !f_on && !m_on && !anod, "held cathodic phase not cut");
                ph_cath = 1'b0;
                #5000 ph_anod = 1'b1;
                #20000 ph_anod = 1'b0;
                expect_phases(cath_before, anod_before, 1, 0, "anodic phase passed after a cut");
            end else begin
                ph_cath = 1'b1;
                #20000 ph_cath = 1'b0;
                if (held == 2) en = 1'b0;
                #5000 ph_anod = 1'b1;
                #5000 clock_run = 1'b0;
                #395000;
                check(!anod && !f_on && !m_on && !s_cath, "held anodic phase not cut");
                ph_anod = 1'b0;
                expect_phases(cath_before, anod_before, 1, 1, "held anodic phase");
            end
            check(cuts - cuts_before == 1, "cut count");
            #5000;
            pulse(20000, 10000, 20000);
            expect_phases(cath_before, anod_before, 1, held ? 1 : 0, "phase passed after a cut, clock stopped");
            clock_run = 1'b1;
            #10000;
            check(!cal_done && !bias_on && !cal_on && !f_on && !m_on, "channel not idle after a cut");
            pulse(20000, 10000, 20000);
            if (held != 2) begin
                bias_rises_before = bias_rises;
                #50000;
                check(bias_rises == bias_rises_before, "calibration restarted after a cut with en high");
                expect_phases(cath_before, anod_before, 1, held ? 1 : 0, "phase passed after a cut, en high");
                power_down();
            end
            strict = 1'b1;
            calibrate(24.5, 2'd1, 24);
            code = 4'd9;
            #3000;
            pulse(20000, 10000, 20000);
            expect_phases(cath_before, anod_before, 2, held ? 2 : 1, "pulse after en toggled");
            power_down();
        end

        // por_n asserted while a phase is owed
        $display("case: reset during a pulse");
        calibrate(32.5, 2'd1, 32);
        code = 4'd8;
        #5000;
        ph_cath = 1'b1;
        #20000 ph_cath = 1'b0;
        #3000 por_n = 1'b0;
        #1;
        check(outputs === 42'd0, "outputs not cleared by por_n during a pulse");
        #2000 por_n = 1'b1;
        owed_model = 1'b0;
        cath_before = cath_phases;
        anod_before = anod_phases;
        #5000 ph_anod = 1'b1;
        #20000 ph_anod = 1'b0;
        expect_phases(cath_before, anod_before, 0, 0, "owed phase survived por_n");
        `WAIT_FOR(cal_done, 1'b1, 300000.0, "calibration after a reset with en high")
        power_down();

        check(random_enables >= 640 && random_accepts * 64 <= random_enables,
              $sformatf("random comparator accepted %0d times in %0d enables", random_accepts, random_enables));
        check(square_accepts == 0, "square-wave comparator accepted");
        check(stuck_accepts == 0, "stuck comparator accepted");
        check(cal_retry_time > 0.0 && cal_retry_time <= 300000.0, "calibration with one failed verification over 300 us");
        check(parks >= 20, $sformatf("%0d integrator parks after calibration", parks));

        $display("bench complete");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("random_enables = %0d", random_enables);
        $display("random_accepts = %0d", random_accepts);
        $display("random_accepts_per_64 = %0.3f", 64.0 * random_accepts / random_enables);
        $display("square_enables = %0d", square_enables);
        $display("square_accepts = %0d", square_accepts);
        $display("stuck_enables = %0d", stuck_enables);
        $display("stuck_accepts = %0d", stuck_accepts);
        $display("cal_us = %0.1f", cal_time / 1000.0);
        $display("cal_retry_us = %0.1f", cal_retry_time / 1000.0);
        $display("cut_charge_phase_us = %0.1f", longest_phase / 1000.0);
        $finish;
    end

endmodule
