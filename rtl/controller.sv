// Trim search and pulse gating for one biphasic stimulus channel.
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
    localparam logic [2:0] TRIAL  = 3'd2;  // one trim bit: reset, integrate, synchronise
    localparam logic [2:0] ARMED  = 3'd3;
    localparam logic [2:0] DRAIN  = 3'd4;  // enable gone, an owed phase may still pass
    localparam logic [2:0] VERIFY = 3'd5;  // result and result + 1 must bracket the balance

    localparam logic [5:0] SETTLE_LAST = 6'd63;   // the DAC gate line takes about 45 us to come up
    localparam logic [5:0] RESET_LAST  = 6'd3;
    localparam logic [5:0] TRIAL_LAST  = 6'd17;
    localparam logic [5:0] DRAIN_LAST  = 6'd3;

    // SYNCHRONISERS
    logic en_meta, en_sync;
    logic comp_meta, comp_sync;
    logic busy_meta, busy_sync;
    logic pulse_open;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            en_meta   <= 1'b0;
            en_sync   <= 1'b0;
            comp_meta <= 1'b0;
            comp_sync <= 1'b0;
            busy_meta <= 1'b0;
            busy_sync <= 1'b0;
        end else begin
            en_meta   <= en;
            en_sync   <= en_meta;
            comp_meta <= comp;
            comp_sync <= comp_meta;
            busy_meta <= pulse_open;
            busy_sync <= busy_meta;
        end
    end

    // SEQUENCER
    logic [2:0] state, state_next;
    logic [5:0] count, count_next;
    logic [2:0] bit_index, bit_index_next;
    logic [1:0] range_q, range_next;
    logic [5:0] trim_next;
    logic       bias_next, cal_on_next, cal_switch, cal_switch_next;
    logic       int_rst_next, half_next, cal_done_next;
    logic       armed, armed_next;  // clock-domain permission to open a pulse
    logic       upper, upper_next;  // verifying result + 1
    logic       start_ok;
    logic [5:0] result;

    assign start_ok = en_sync && (rng != 2'd3) && !busy_sync;

    always_comb begin
        result = trim;
        result[bit_index] = comp_sync;
    end

    always_comb begin
        state_next      = state;
        count_next      = count;
        bit_index_next  = bit_index;
        range_next      = range_q;
        trim_next       = trim;
        bias_next       = bias_on;
        cal_on_next     = cal_on;
        cal_switch_next = cal_switch;
        int_rst_next    = int_rst;
        half_next       = half;
        cal_done_next   = cal_done;
        armed_next      = armed;
        upper_next      = upper;

        case (state)
            IDLE: begin
                if (start_ok) state_next = SETTLE;
            end

            SETTLE: begin
                if (!en_sync) begin
                    state_next = IDLE;
                end else if (count == SETTLE_LAST) begin
                    state_next     = TRIAL;
                    count_next     = 6'd0;
                    bit_index_next = 3'd5;
                end else begin
                    count_next = count + 6'd1;
                end
            end

            TRIAL: begin
                if (!en_sync) begin
                    state_next = IDLE;
                end else if (count != TRIAL_LAST) begin
                    count_next = count + 6'd1;
                    if (count == RESET_LAST) int_rst_next = 1'b0;
                end else if (bit_index != 3'd0) begin
                    trim_next                   = result;
                    trim_next[bit_index - 3'd1] = 1'b1;
                    bit_index_next              = bit_index - 3'd1;
                    count_next                  = 6'd0;
                    int_rst_next                = 1'b1;
                end else if (result == 6'b000000 || result == 6'b111111) begin
                    // An end code means the loop did not work, so the search runs again.
                    state_next = start_ok ? SETTLE : IDLE;
                end else begin
                    state_next   = VERIFY;
                    trim_next    = result;
                    count_next   = 6'd0;
                    int_rst_next = 1'b1;
                    upper_next   = 1'b0;
                end
            end

            // A supply that came up during the search leaves early decisions wrong without
            // an end code, so the result is checked from both sides before it is used.
            VERIFY: begin
                if (!en_sync) begin
                    state_next = IDLE;
                end else if (count != TRIAL_LAST) begin
                    count_next = count + 6'd1;
                    if (count == RESET_LAST) int_rst_next = 1'b0;
                end else if (comp_sync == upper) begin
                    state_next = start_ok ? SETTLE : IDLE;
                end else if (!upper) begin
                    trim_next    = trim + 6'd1;
                    count_next   = 6'd0;
                    int_rst_next = 1'b1;
                    upper_next   = 1'b1;
                end else begin
                    state_next      = ARMED;
                    trim_next       = trim - 6'd1;
                    cal_on_next     = 1'b0;
                    cal_switch_next = 1'b0;
                    int_rst_next    = 1'b0;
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

            default: state_next = IDLE;
        endcase

        // entry to the search, also on a repeat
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
        end

        // power down; trim and range stay readable
        if (state_next == IDLE) begin
            count_next      = 6'd0;
            bias_next       = 1'b0;
            cal_on_next     = 1'b0;
            cal_switch_next = 1'b0;
            int_rst_next    = 1'b0;
            half_next       = 1'b0;
            cal_done_next   = 1'b0;
            armed_next      = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            state      <= IDLE;
            count      <= 6'd0;
            bit_index  <= 3'd0;
            range_q    <= 2'd0;
            trim       <= 6'd0;
            bias_on    <= 1'b0;
            cal_on     <= 1'b0;
            cal_switch <= 1'b0;
            int_rst    <= 1'b0;
            half       <= 1'b0;
            cal_done   <= 1'b0;
            armed      <= 1'b0;
            upper      <= 1'b0;
        end else begin
            state      <= state_next;
            count      <= count_next;
            bit_index  <= bit_index_next;
            range_q    <= range_next;
            trim       <= trim_next;
            bias_on    <= bias_next;
            cal_on     <= cal_on_next;
            cal_switch <= cal_switch_next;
            int_rst    <= int_rst_next;
            half       <= half_next;
            cal_done   <= cal_done_next;
            armed      <= armed_next;
            upper      <= upper_next;
        end
    end

    // PULSE STATE RESET
    // The pulse state is reset through a clk-domain synchroniser that por_n clears
    // asynchronously. Its first clocked 0 is an edge even when por_n has been low since
    // time zero, which is how por_n arrives from a co-simulated power-on reset, so the
    // pulse state never stays unknown. The release is two clk edges after por_n.
    logic reset_meta, pulse_reset_n;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            reset_meta    <= 1'b0;
            pulse_reset_n <= 1'b0;
        end else begin
            reset_meta    <= 1'b1;
            pulse_reset_n <= reset_meta;
        end
    end

    // PULSE STATE
    // The phase enables clock the pulse state, so a stopped clk never blocks an owed
    // phase. Each event flips its own toggle and the states are XORs of toggles, so
    // every flop has one clock.
    logic       open_toggle;   // flips at a ph_cath rise that opens a pulse
    logic       owe_toggle;    // flips at the ph_cath fall that ends its cathodic phase
    logic       close_toggle;  // flips at the ph_anod fall that ends the owed phase
    logic       anod_ok;       // an anodic phase was owed when ph_anod rose
    logic       owed;
    logic       open_now;
    logic [3:0] code_q;

    assign pulse_open = open_toggle ^ close_toggle;
    assign owed       = owe_toggle ^ close_toggle;

    // Raw en, not en_sync, so a pulse never opens after en has fallen.
    assign open_now = armed && en && !pulse_open && !ph_anod;

    always_ff @(posedge ph_cath or negedge pulse_reset_n) begin
        if (!pulse_reset_n) begin
            open_toggle <= 1'b0;
            code_q      <= 4'd0;
        end else if (open_now) begin
            open_toggle <= !open_toggle;
            code_q      <= code;
        end
    end

    always_ff @(negedge ph_cath or negedge pulse_reset_n) begin
        if (!pulse_reset_n) owe_toggle <= 1'b0;
        else if (pulse_open && !owed) owe_toggle <= !owe_toggle;
    end

    always_ff @(posedge ph_anod or negedge pulse_reset_n) begin
        if (!pulse_reset_n) anod_ok <= 1'b0;
        else anod_ok <= owed;
    end

    always_ff @(negedge ph_anod or negedge pulse_reset_n) begin
        if (!pulse_reset_n) close_toggle <= 1'b0;
        else if (anod_ok && owed) close_toggle <= !close_toggle;
    end

    // SWITCHES
    logic [3:0] level;

    assign level = cal_on ? 4'hF : (bias_on ? code_q : 4'h0);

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
