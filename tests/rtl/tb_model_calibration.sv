// Self-checking calibration of the controller against the channel model's trim table at one corner.
`timescale 1ns / 1ps

module tb_model_calibration;

    localparam real PERIOD = 1000.0;
    localparam real CINT = 5.0e-12;          // integrator capacitor, F
    localparam real OFFSET_SIGMA = 10.0e-3;  // V at the comparator input
    localparam real NOISE_SIGMA = 2.0e-3;    // V rms, a fresh draw at each comparator evaluation
    localparam int  SEEDED_RUNS = 8;         // calibrations of each range with offset and noise

    // STIMULUS
    logic       clk = 1'b0;
    logic       por_n = 1'b0;
    logic       en = 1'b0;
    logic [3:0] code = 4'd0;
    logic [1:0] rng = 2'd0;
    logic       ph_cath = 1'b0;
    logic       ph_anod = 1'b0;
    logic       comp = 1'b0;
    logic       cut_cath = 1'b0;
    logic       cut_anod = 1'b0;

`include "controller_dut.svh"

    always #(PERIOD / 2) clk = !clk;

    // FAILURES
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    endtask

    // MODEL TABLE
    // Source minus sink current of the model at code 15 of each range, half-step leg off, in A;
    // negative where the sink is the stronger. The expected trims are the model bench's own search.
    real difference [0:2][0:63];
    int  expected [0:2];
    int  seed = 1;

    task automatic read_table();
        string  path;
        string  line;
        integer file, count, span, index;
        real    value;
        int     entries = 0;
        int     given = -1;
        logic   seen [0:2][0:63];

        for (int s = 0; s < 3; s++)
            for (int t = 0; t < 64; t++) seen[s][t] = 1'b0;
        if (!$value$plusargs("table=%s", path)) begin
            fail("no +table= file");
            return;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            fail({"cannot open ", path});
            return;
        end
        while ($fgets(line, file)) begin
            count = $sscanf(line, "%d %d %g", span, index, value);
            if (count != 3 || $isunknown({span, index}) || span < 0 || span > 2 || index < 0 || index > 63
                || seen[span][index] || value != value) begin
                fail($sformatf("table line %0d is garbled or repeated", entries + 1));
                break;
            end
            difference[span][index] = value;
            seen[span][index] = 1'b1;
            entries++;
        end
        $fclose(file);
        if (entries != 192) fail($sformatf("table holds %0d of 192 entries", entries));
        if (!$value$plusargs("trim0=%d", given)) fail("no +trim0=");
        expected[0] = given;
        if (!$value$plusargs("trim1=%d", given)) fail("no +trim1=");
        expected[1] = given;
        if (!$value$plusargs("trim2=%d", given)) fail("no +trim2=");
        expected[2] = given;
        void'($value$plusargs("seed=%d", seed));
    endtask

    // COMPARATOR
    // The integrator output ramps by the model's current difference over CINT from the end of
    // each reset; the comparator adds its offset and noise. A ramp above zero means the sink is
    // the stronger, which the controller reads as 1.
    real     offset = 0.0;
    real     noise = 0.0;
    real     ramp;
    realtime reset_fall = 0.0;
    realtime window_min = 1.0e9;

    logic [5:0] trial_trim;

    always @(negedge int_rst) begin
        reset_fall = $realtime;
        trial_trim = trim;
    end

    // The shortest search or verification window; the end-code trials are shorter but their
    // signs are never near the balance.
    always @(posedge int_rst)
        if (cal_on === 1'b1 && trial_trim != 6'd0 && trial_trim != 6'd63 && $realtime - reset_fall < window_min)
            window_min = $realtime - reset_fall;

    always begin
        #50;
        if (cal_on !== 1'b1) comp = 1'b0;
        else begin
            ramp = (int_rst === 1'b1) ? 0.0 : -difference[rng][trim] * ($realtime - reset_fall) * 1.0e-9 / CINT;
            comp = ramp + offset + noise * $dist_normal(seed, 0, 1000) / 1000.0 > 0.0;
        end
    end

    // UNKNOWN OUTPUTS
    logic [41:0] unknown_seen = '0;
    logic        watch_unknown = 1'b0;

    always @(outputs or watch_unknown)
        if (watch_unknown)
            for (int i = 0; i < 42; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_seen[i] = 1'b1;

    // ONE CALIBRATION
    // The result must bracket the model's balance: the sink stronger at the result and the
    // source stronger one code up, each within the current that offset and six sigma of noise
    // move the comparator over the shortest integration.
    int calibrations = 0;
    int refused = 0;
    int off_balance = 0;
    int clean_trim [0:2];

    task automatic calibrate(input int span, input logic clean);
        real tolerance;
        int  found;

        rng = span[1:0];
        offset = clean ? 0.0 : OFFSET_SIGMA * $dist_normal(seed, 0, 1000) / 1000.0;
        noise = clean ? 0.0 : NOISE_SIGMA;
        @(posedge clk);
        #137 en = 1'b1;
        wait (bias_on === 1'b1);
        while (cal_done !== 1'b1 && bias_on === 1'b1 && $realtime < 1.0e9) #100;
        calibrations++;
        found = trim;
        if (cal_done !== 1'b1) begin
            refused++;
            fail($sformatf("range %0d: calibration refused, offset %0.2f mV", span, offset * 1.0e3));
        end else if (clean) begin
            clean_trim[span] = found;
            if (found != expected[span])
                fail($sformatf("range %0d: trim %0d without offset or noise, the model's search gives %0d",
                               span, found, expected[span]));
        end else begin
            tolerance = CINT * ((offset < 0.0 ? -offset : offset) + 6.0 * NOISE_SIGMA)
                        / ((window_min - 2.0 * PERIOD) * 1.0e-9);
            if (found == 63 || difference[span][found] > tolerance || difference[span][found + 1] < -tolerance) begin
                off_balance++;
                fail($sformatf("range %0d: trim %0d off the model's balance, offset %0.2f mV", span,
                               found, offset * 1.0e3));
            end
        end
        en = 1'b0;
        wait (bias_on === 1'b0);
        #5000;
    endtask

    // CASES
    initial begin
        read_table();

        // reset: every output known and low while por_n is held, and after its release
        #2000 watch_unknown = 1'b1;
        #3000;
        if (outputs !== 42'd0) fail("outputs while por_n is held low");
        por_n = 1'b1;
        #20000;
        if (outputs !== 42'b100) fail("outputs after release with en low");

        // each range without offset or noise, then with seeded draws
        for (int span = 0; span < 3; span++) calibrate(span, 1'b1);
        for (int run = 0; run < SEEDED_RUNS; run++)
            for (int span = 0; span < 3; span++) calibrate(span, 1'b0);

        $display("bench complete");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("calibrations = %0d", calibrations);
        $display("refused = %0d", refused);
        $display("off_balance = %0d", off_balance);
        for (int span = 0; span < 3; span++) $display("trim_r%0d = %0d", span, clean_trim[span]);
        $display("window_us = %0.2f", window_min / 1000.0);
        $finish;
    end

endmodule
