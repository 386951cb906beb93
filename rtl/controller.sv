// Trim search, comparator check and pulse gating for one biphasic stimulus channel.
`timescale 1ns / 1ps

module controller (
    input  logic       clk,
    input  logic       por_n,
    input  logic       en,
    input  logic [3:0] code,
    input  logic [1:0] rng,
    input  logic       ph_cath,
    input  logic       ph_anod,
    input  logic       comp,
    input  logic       cut_cath,
    input  logic       cut_anod,
    output logic       cal_done,
    output logic [5:0] trim,
    output logic [3:0] sel_a,
    output logic [3:0] sel_b,
    output logic [3:0] sel_c,
    output logic       s_cath,
    output logic       s_cal,
    output logic       f_on,
    output logic       m_on,
    output logic       anod,
    output logic       m_cal,
    output logic       half,
    output logic       int_rst,
    output logic       bias_on,
    output logic       cal_on
);

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;  // code 15 applied, integrator held in reset
    localparam logic [2:0] SEARCH = 3'd2;  // one trim bit: reset, integrate, synchronise
    localparam logic [2:0] VERIFY = 3'd3;  // the result and the result + 1 must bracket the balance
    localparam logic [2:0] CHECK  = 3'd4;  // short trials at the end codes, whose signs are known
    localparam logic [2:0] ARMED  = 3'd5;
    localparam logic [2:0] DRAIN  = 3'd6;  // enable gone, an owed phase may still pass
    localparam logic [2:0] LOCKED = 3'd7;  // calibration refused or phase cut, waits for en low

    localparam logic [5:0] SETTLE_LAST       = 6'd63;  // the DAC gate line takes about 45 us to come up
    localparam logic [5:0] RESET_LAST        = 6'd3;
    localparam logic [5:0] TRIAL_LAST        = 6'd17;
    localparam logic [5:0] CHECK_RESET_LAST  = 6'd1;
    localparam logic [5:0] CHECK_LAST        = 6'd7;
    localparam logic [5:0] DRAIN_LAST        = 6'd3;
    localparam logic [1:0] PARK_LAST         = 2'd3;
    localparam logic [2:0] CHECK_TRIALS_LAST = 3'd5;

    // Expected comparator answer of each check trial, first trial in bit 0. A 1 is read at
    // TRIM 000000 (sink stronger), a 0 at 111111. The order holds a lone 1 and a run of three
    // 0s, which no square wave of even duty sampled at the trial rate can give.
    localparam logic [5:0] CHECK_SIGNS = 6'b100010;

    // CUT LATCH
    // Either phase timer closes the pulse at once, clock or no clock. The latch is cleared
    // on clk only, by por_n or by the sequencer once en has been seen low, because one flop
    // takes a single asynchronous load.
    logic cut_any, cut_hold, cut_release;

    assign cut_any = cut_cath || cut_anod;

    always_ff @(posedge clk or posedge cut_any) begin
        if (cut_any) cut_hold <= 1'b1;
        else if (!por_n || cut_release) cut_hold <= 1'b0;
    end

    // SYNCHRONISERS
    logic en_meta, en_sync;
    logic comp_meta, comp_sync;
    logic busy_meta, busy_sync;
    logic cut_meta, cut_sync;
    logic pulse_open;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            en_meta   <= 1'b0;
            en_sync   <= 1'b0;
            comp_meta <= 1'b0;
            comp_sync <= 1'b0;
            busy_meta <= 1'b0;
            busy_sync <= 1'b0;
            cut_meta  <= 1'b0;
            cut_sync  <= 1'b0;
        end else begin
            en_meta   <= en;
            en_sync   <= en_meta;
            comp_meta <= comp;
            comp_sync <= comp_meta;
            busy_meta <= pulse_open;
            busy_sync <= busy_meta;
            cut_meta  <= cut_hold;
            cut_sync  <= cut_meta;
        end
    end

    // SEQUENCER
    logic [2:0] state, state_next;
    logic [5:0] count, count_next;
    logic [2:0] bit_index, bit_index_next;
    logic [1:0] range_q, range_next;
    logic [5:0] trim_next;
    logic [5:0] found, found_next;  // candidate code, low code of the verifying pair
    logic       bias_next, cal_on_next, cal_switch, cal_switch_next;
    logic       int_rst_next, half_next, cal_done_next;
    logic       armed, armed_next;  // clock-domain permission to open a pulse
    logic       upper, upper_next;  // second trial of the verifying pair
    logic       low_read, low_read_next;
    logic       stepped, stepped_next;
    logic       step_down, step_down_next;
    logic       repeated, repeated_next;
    logic [2:0] check_index, check_index_next;
    logic [1:0] park_count, park_count_next;
    logic       start_ok, trial_end, reset_end;
    logic       attempt_failed, accept;
    logic [5:0] result, accepted;

    assign start_ok = en_sync && (rng != 2'd3) && !busy_sync;
    assign trial_end = (state == CHECK) ? (count == CHECK_LAST) : (count == TRIAL_LAST);
    assign reset_end = (state == CHECK) ? (count == CHECK_RESET_LAST) : (count == RESET_LAST);
    assign cut_release = (state == LOCKED) && !en_sync;

    always_comb begin
        result = trim;
        result[bit_index] = comp_sync;
    end

    always_comb begin
        state_next       = state;
        count_next       = count;
        bit_index_next   = bit_index;
        range_next       = range_q;
        trim_next        = trim;
        found_next       = found;
        bias_next        = bias_on;
        cal_on_next      = cal_on;
        cal_switch_next  = cal_switch;
        int_rst_next     = int_rst;
        half_next        = half;
        cal_done_next    = cal_done;
        armed_next       = armed;
        upper_next       = upper;
        low_read_next    = low_read;
        stepped_next     = stepped;
        step_down_next   = step_down;
        repeated_next    = repeated;
        check_index_next = check_index;
        park_count_next  = park_count;
        attempt_failed   = 1'b0;
        accept           = 1'b0;
        accepted         = found;

        case (state)
            IDLE: begin
                if (start_ok) state_next = SETTLE;
            end

            SETTLE: begin
                if (!en_sync) begin
                    state_next = IDLE;
                end else if (count == SETTLE_LAST) begin
                    state_next     = SEARCH;
                    count_next     = 6'd0;
                    bit_index_next = 3'd5;
                end else begin
                    count_next = count + 6'd1;
                end
            end

            SEARCH: begin
                if (!en_sync) begin
                    state_next = IDLE;
                end else if (!trial_end) begin
                    count_next = count + 6'd1;
                    if (reset_end) int_rst_next = 1'b0;
                end else if (bit_index != 3'd0) begin
                    trim_next                   = result;
                    trim_next[bit_index - 3'd1] = 1'b1;
                    bit_index_next              = bit_index - 3'd1;
                    count_next                  = 6'd0;
                    int_rst_next                = 1'b1;
                end else if (result == 6'b000000 || result == 6'b111111) begin
                    attempt_failed = 1'b1;
                end else begin
                    state_next     = VERIFY;
                    trim_next      = result;
                    found_next     = result;
                    count_next     = 6'd0;
                    int_rst_next   = 1'b1;
                    upper_next     = 1'b0;
                    stepped_next   = 1'b0;
                end
            end

            // A supply that came up during the search leaves early decisions wrong without an
            // end code, so the result is checked from both sides. A pair that fails steps the
            // code by one and is read again. A code read both ways across the two pairs sits on
            // the balance and is taken. Readings that contradict each other are never stepped.
            VERIFY: begin
                if (!en_sync) begin
                    state_next = IDLE;
                end else if (!trial_end) begin
                    count_next = count + 6'd1;
                    if (reset_end) int_rst_next = 1'b0;
                end else if (!upper) begin
                    low_read_next = comp_sync;
                    trim_next     = found + 6'd1;
                    count_next    = 6'd0;
                    int_rst_next  = 1'b1;
                    upper_next    = 1'b1;
                end else if (low_read && !comp_sync) begin
                    accept = 1'b1;
                end else if (stepped) begin
                    if (step_down && low_read && comp_sync) begin
                        accept   = 1'b1;
                        accepted = found + 6'd1;
                    end else if (!step_down && !low_read && !comp_sync) begin
                        accept = 1'b1;
                    end else begin
                        attempt_failed = 1'b1;
                    end
                end else if (!repeated && !low_read && !comp_sync && found != 6'd1) begin
                    found_next     = found - 6'd1;
                    trim_next      = found - 6'd1;
                    stepped_next   = 1'b1;
                    step_down_next = 1'b1;
                end else if (!repeated && low_read && comp_sync && found != 6'd62) begin
                    found_next     = found + 6'd1;
                    trim_next      = found + 6'd1;
                    stepped_next   = 1'b1;
                    step_down_next = 1'b0;
                end else begin
                    attempt_failed = 1'b1;
                end

                if (stepped_next && !stepped) begin
                    count_next   = 6'd0;
                    int_rst_next = 1'b1;
                    upper_next   = 1'b0;
                end

                if (accept) begin
                    state_next       = CHECK;
                    found_next       = accepted;
                    trim_next        = {6{!CHECK_SIGNS[0]}};
                    check_index_next = 3'd0;
                    count_next       = 6'd0;
                    int_rst_next     = 1'b1;
                end
            end

            // One check per enable: a wrong answer refuses the calibration without a retry, so
            // a comparator that answers at random passes at most one enable in 64.
            CHECK: begin
                if (!en_sync) begin
                    state_next = IDLE;
                end else if (!trial_end) begin
                    count_next = count + 6'd1;
                    if (reset_end) int_rst_next = 1'b0;
                end else if (comp_sync != CHECK_SIGNS[check_index]) begin
                    state_next = LOCKED;
                end else if (check_index != CHECK_TRIALS_LAST) begin
                    check_index_next = check_index + 3'd1;
                    trim_next        = {6{!CHECK_SIGNS[check_index + 3'd1]}};
                    count_next       = 6'd0;
                    int_rst_next     = 1'b1;
                end else begin
                    state_next      = ARMED;
                    trim_next       = found;
                    cal_switch_next = 1'b0;
                    half_next       = 1'b1;
                    cal_done_next   = 1'b1;
                    armed_next      = 1'b1;
                end
            end

            ARMED: begin
                if (!en_sync) begin
                    state_next = DRAIN;
                    count_next = 6'd0;
                    armed_next = 1'b0;
                end
            end

            DRAIN: begin
                // Wait until a pulse opened just before the disarm shows in busy_sync.
                if (count != DRAIN_LAST) begin
                    count_next = count + 6'd1;
                end else if (!busy_sync) begin
                    state_next = start_ok ? SETTLE : IDLE;
                end
            end

            LOCKED: begin
                if (!en_sync && !cut_sync) state_next = IDLE;
            end

            default: state_next = IDLE;
        endcase

        // one repeat of the search, without the settle
        if (attempt_failed) begin
            if (repeated) begin
                state_next = LOCKED;
            end else begin
                state_next     = SEARCH;
                repeated_next  = 1'b1;
                trim_next      = 6'b100000;
                bit_index_next = 3'd5;
                count_next     = 6'd0;
                int_rst_next   = 1'b1;
            end
        end

        if (cut_sync) state_next = LOCKED;

        // INTEGRATOR PARK
        // The last check trial leaves the integrator saturated at a rail. Its reset closes
        // with CAL_DONE and its bias stays on for four more cycles, so the output settles to
        // the reference before power-down instead of resting above VDD. The reset then stays
        // closed until the next search, and the park does not count against calibration.
        if (cal_switch && !cal_switch_next) int_rst_next = 1'b1;
        if (cal_on && !cal_switch) begin
            if (park_count == PARK_LAST) cal_on_next = 1'b0;
            else park_count_next = park_count + 2'd1;
        end

        // entry to the search
        if (state_next == SETTLE && state != SETTLE) begin
            count_next      = 6'd0;
            range_next      = rng;
            trim_next       = 6'b100000;
            bias_next       = 1'b1;
            cal_on_next     = 1'b1;
            cal_switch_next = 1'b1;
            int_rst_next    = 1'b1;
            half_next       = 1'b0;
            cal_done_next   = 1'b0;
            armed_next      = 1'b0;
            repeated_next   = 1'b0;
            park_count_next = 2'd0;
        end

        // power down; trim and range stay readable
        if (state_next == IDLE || state_next == LOCKED) begin
            count_next      = 6'd0;
            bias_next       = 1'b0;
            cal_on_next     = 1'b0;
            cal_switch_next = 1'b0;
            int_rst_next    = 1'b1;
            half_next       = 1'b0;
            cal_done_next   = 1'b0;
            armed_next      = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            state       <= IDLE;
            count       <= 6'd0;
            bit_index   <= 3'd0;
            range_q     <= 2'd0;
            trim        <= 6'd0;
            found       <= 6'd0;
            bias_on     <= 1'b0;
            cal_on      <= 1'b0;
            cal_switch  <= 1'b0;
            int_rst     <= 1'b0;
            half        <= 1'b0;
            cal_done    <= 1'b0;
            armed       <= 1'b0;
            upper       <= 1'b0;
            low_read    <= 1'b0;
            stepped     <= 1'b0;
            step_down   <= 1'b0;
            repeated    <= 1'b0;
            check_index <= 3'd0;
            park_count  <= 2'd0;
        end else begin
            state       <= state_next;
            count       <= count_next;
            bit_index   <= bit_index_next;
            range_q     <= range_next;
            trim        <= trim_next;
            found       <= found_next;
            bias_on     <= bias_next;
            cal_on      <= cal_on_next;
            cal_switch  <= cal_switch_next;
            int_rst     <= int_rst_next;
            half        <= half_next;
            cal_done    <= cal_done_next;
            armed       <= armed_next;
            upper       <= upper_next;
            low_read    <= low_read_next;
            stepped     <= stepped_next;
            step_down   <= step_down_next;
            repeated    <= repeated_next;
            check_index <= check_index_next;
            park_count  <= park_count_next;
        end
    end

    // PULSE STATE RESET
    // The pulse state is reset through a clk-domain synchroniser that por_n clears
    // asynchronously. Its first clocked 0 is an edge even when por_n has been low since
    // time zero, which is how por_n arrives from a co-simulated power-on reset, so the
    // pulse state never stays unknown. The release is two clk edges after por_n. A cut
    // holds the pulse state cleared without the clock.
    logic reset_meta, pulse_reset_n, pulse_clear_n;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            reset_meta    <= 1'b0;
            pulse_reset_n <= 1'b0;
        end else begin
            reset_meta    <= 1'b1;
            pulse_reset_n <= reset_meta;
        end
    end

    assign pulse_clear_n = pulse_reset_n && !cut_hold;

    // PULSE STATE
    // The phase enables clock the pulse state, so a stopped clk never blocks an owed
    // phase. Each event flips its own toggle and the states are XORs of toggles, so
    // every flop has one clock.
    logic       open_toggle;   // flips at a ph_cath rise that opens a pulse
    logic       owe_toggle;    // flips at the ph_cath fall that ends its cathodic phase
    logic       close_toggle;  // flips at the ph_anod fall that ends the owed phase
    logic       anod_ok;       // ph_anod rose inside an open pulse
    logic       owed;
    logic       open_now;
    logic [3:0] code_q;

    assign pulse_open = open_toggle ^ close_toggle;
    assign owed       = owe_toggle ^ close_toggle;

    // Raw en, not en_sync, so a pulse never opens after en has fallen.
    assign open_now = armed && en && !pulse_open && !ph_anod;

    always_ff @(posedge ph_cath or negedge pulse_clear_n) begin
        if (!pulse_clear_n) begin
            open_toggle <= 1'b0;
            code_q      <= 4'd0;
        end else if (open_now) begin
            open_toggle <= !open_toggle;
            code_q      <= code;
        end
    end

    always_ff @(negedge ph_cath or negedge pulse_clear_n) begin
        if (!pulse_clear_n) owe_toggle <= 1'b0;
        else if (pulse_open && !owed) owe_toggle <= !owe_toggle;
    end

    // ph_anod may rise before the ph_cath fall has made the phase owed (zero gap or a
    // small overlap), so its permission is the open pulse, not the owed state. The
    // anodic switch still waits for the owed state and for ph_cath low.
    always_ff @(posedge ph_anod or negedge pulse_clear_n) begin
        if (!pulse_clear_n) anod_ok <= 1'b0;
        else anod_ok <= pulse_open;
    end

    always_ff @(negedge ph_anod or negedge pulse_clear_n) begin
        if (!pulse_clear_n) close_toggle <= 1'b0;
        else if (anod_ok && owed) close_toggle <= !close_toggle;
    end

    // SWITCHES
    logic [3:0] level;

    // The legs are selected only while a pulse is open. Between pulses S would sink its code
    // current from the precharge node, which the buffer cannot carry, so its switch node
    // would rest at VSS instead of near VREF (and a branch on between pulses costs its
    // current for as long as the channel is armed).
    assign level = cal_switch ? 4'hF : ((bias_on && pulse_open) ? code_q : 4'h0);

    assign sel_a  = level;
    assign sel_b  = (range_q != 2'd0) ? level : 4'h0;
    assign sel_c  = (range_q == 2'd2) ? level : 4'h0;
    assign s_cath = ph_cath && !ph_anod && pulse_open && !owed;
    assign anod   = ph_anod && !ph_cath && anod_ok && owed;
    assign f_on   = cal_switch || pulse_open;
    assign m_on   = cal_switch || pulse_open;
    assign s_cal  = cal_switch;
    assign m_cal  = cal_switch;

endmodule
