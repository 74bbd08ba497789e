`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        band_override_enable,
    input  logic [2:0]  band_override,
    input  logic [2:0]  coarse_up,
    input  logic [2:0]  coarse_dn,
    input  logic [2:0]  fine_up,
    input  logic [2:0]  fine_dn,
    input  logic [7:0]  transitions,
    input  logic        vi_low,
    input  logic        vi_high,
    output logic [2:0]  band,
    output logic        fd_en,
    output logic        pd_en,
    output logic        vf_preset,
    output logic        fd_trim_up,
    output logic        fd_trim_dn,
    output logic [2:0]  state,
    output logic        lock,
    output logic        failure,
    output logic [1:0]  failure_cause,
    output logic        slip,
    output logic [15:0] acquisition_cycles
);

    // windows are counts of clk_logic sized at its fastest, 190 MHz (5.26 ns)
    localparam int PRESET_CYCLES = 192;
    localparam int SETTLE_CYCLES = 8;
    localparam int SEARCH_WINDOW = 296;
    localparam int SEARCH_WINDOWS = 6;
    localparam int FREQUENCY_WINDOW = 392;
    localparam int FREQUENCY_TIMEOUT = 1568;
    localparam int PHASE_WINDOW = 776;
    localparam int PHASE_TIMEOUT = 2328;
    localparam int FINE_TOTAL_LIMIT = 256;
    localparam int COARSE_TOTAL_LIMIT = FINE_TOTAL_LIMIT / 32 + 2;
    localparam int TRIM_GAP = 4;

    localparam logic [2:0] PRESET = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] FREQUENCY = 3'd2;
    localparam logic [2:0] PHASE = 3'd3;
    localparam logic [2:0] LOCKED = 3'd4;
    localparam logic [2:0] FAILED = 3'd5;

    localparam logic [1:0] CAUSE_NO_DATA = 2'd1;
    localparam logic [1:0] CAUSE_NO_FREQUENCY = 2'd2;
    localparam logic [1:0] CAUSE_NO_PHASE = 2'd3;

    // a window's totals leave out its first SETTLE_CYCLES and its last cycle, because the decision
    // at the last cycle reads registered totals
    localparam int SEARCH_COUNTED = SEARCH_WINDOW - SETTLE_CYCLES - 1;
    localparam int PHASE_COUNTED = PHASE_WINDOW - SETTLE_CYCLES - 1;

    // presence at 0.25 and lock at 0.4 transitions a bit over the counted part of a window
    localparam int SEARCH_PRESENT = SEARCH_COUNTED * 32;
    localparam int SEARCH_DENSE = SEARCH_COUNTED * 128 * 2 / 5;
    localparam int PHASE_DENSITY = PHASE_COUNTED * 128 * 2 / 5;

    logic [11:0]        timer;
    logic [11:0]        stage_cycles;
    logic [2:0]         windows;
    logic [1:0]         search_step;
    logic [2:0]         candidate;
    logic signed [13:0] net;
    logic [8:0]         fine_total;
    logic [16:0]        transition_total;
    logic [4:0]         coarse_total;
    logic [2:0]         trim_wait;
    logic signed [3:0]  coarse_step;
    logic signed [3:0]  fine_step;
    logic [3:0]         coarse_sum;
    logic [3:0]         fine_sum;
    logic               counting;
    logic signed [13:0] coarse_net_next;
    logic signed [4:0]  coarse_near_next;
    logic signed [4:0]  fine_near_next;
    logic [9:0]         fine_total_next;
    logic [16:0]        transition_total_next;
    logic [5:0]         coarse_total_next;
    logic               window_end;
    logic               phase_abort;
    logic               phase_pass;
    logic               slow;

    assign counting = timer >= 12'(SETTLE_CYCLES);
    assign coarse_net_next = net + 14'(coarse_step);
    assign transition_total_next = transition_total + 17'(transitions);

    // from FREQUENCY on the net never leaves +-2 without a restart, so five bits of it are enough
    assign coarse_near_next = 5'(net) + 5'(coarse_step);
    assign fine_near_next = 5'(net) + 5'(fine_step);
    assign fine_total_next = 10'(fine_total) + 10'(fine_sum);
    assign coarse_total_next = 6'(coarse_total) + 6'(coarse_sum);

    // the fine count wraps above 7 events a cycle, so coarse ticks beyond what the fine limit allows abort too
    assign phase_abort = counting && (fine_near_next > 5'sd2 || fine_near_next < -5'sd2
                                      || fine_total_next > 10'(FINE_TOTAL_LIMIT)
                                      || coarse_total_next > 6'(COARSE_TOTAL_LIMIT));
    // above 12 GHz the detector reads slow, so a word sampled too fast (under 0.4 transitions a bit) reads fast
    assign slow = net > 0 && transition_total >= 17'(SEARCH_DENSE);
    assign phase_pass = window_end && !phase_abort && transition_total >= 17'(PHASE_DENSITY);
    assign lock = (state == LOCKED);
    assign failure = (state == FAILED);

    always_comb begin
        case (state)
            SEARCH: window_end = timer == 12'(SEARCH_WINDOW - 1);
            FREQUENCY: window_end = timer == 12'(FREQUENCY_WINDOW - 1);
            default: window_end = timer == 12'(PHASE_WINDOW - 1);
        endcase
    end

    // event steps a cycle after the readers, ahead of the window arithmetic
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse_step <= '0;
            fine_step <= '0;
            coarse_sum <= '0;
            fine_sum <= '0;
        end else begin
            coarse_step <= $signed(4'(coarse_up)) - $signed(4'(coarse_dn));
            fine_step <= $signed(4'(fine_up)) - $signed(4'(fine_dn));
            coarse_sum <= 4'(coarse_up) + 4'(coarse_dn);
            fine_sum <= 4'(fine_up) + 4'(fine_dn);
        end
    end

    // reset and restart start the same way; restart may take the band override
    task automatic clear(input logic [2:0] start_band);
        state <= PRESET;
        band <= start_band;
        fd_en <= 1'b0;
        pd_en <= 1'b0;
        vf_preset <= 1'b1;
        fd_trim_up <= 1'b0;
        fd_trim_dn <= 1'b0;
        failure_cause <= '0;
        slip <= 1'b0;
        acquisition_cycles <= '0;
        timer <= '0;
        stage_cycles <= '0;
        windows <= '0;
        search_step <= 2'd2;
        candidate <= '0;
        net <= '0;
        fine_total <= '0;
        transition_total <= '0;
        coarse_total <= '0;
        trim_wait <= '0;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clear(3'd4);
        end else if (restart) begin
            clear(band_override_enable ? band_override : 3'd4);
        end else begin
            fd_trim_up <= 1'b0;
            fd_trim_dn <= 1'b0;
            timer <= timer + 12'd1;
            stage_cycles <= stage_cycles + 12'd1;
            if (state != LOCKED && state != FAILED && acquisition_cycles != 16'hffff)
                acquisition_cycles <= acquisition_cycles + 16'd1;

            case (state)
                // vf pulled to the search level, both pumps off
                PRESET: begin
                    band <= band_override_enable ? band_override : 3'd4;
                    if (timer == 12'(PRESET_CYCLES - 1)) begin
                        timer <= '0;
                        stage_cycles <= '0;
                        net <= '0;
                        transition_total <= '0;
                        if (band_override_enable) begin
                            state <= FREQUENCY;
                            vf_preset <= 1'b0;
                            fd_en <= 1'b1;
                            pd_en <= 1'b1;
                        end else begin
                            state <= SEARCH;
                        end
                    end
                end

                // signed bisection from code 4 for the highest code that reads slow
                SEARCH: begin
                    if (counting) begin
                        net <= coarse_net_next;
                        transition_total <= transition_total_next;
                    end
                    if (window_end) begin
                        timer <= '0;
                        net <= '0;
                        transition_total <= '0;
                        windows <= windows + 3'd1;
                        if (transition_total < 17'(SEARCH_PRESENT)) begin
                            if (windows == 3'(SEARCH_WINDOWS - 1)) begin
                                state <= FAILED;
                                failure_cause <= CAUSE_NO_DATA;
                                band <= candidate;
                            end
                        end else if (search_step == 2'd0) begin
                            if (!slow) band <= candidate;
                            state <= FREQUENCY;
                            stage_cycles <= '0;
                            vf_preset <= 1'b0;
                            fd_en <= 1'b1;
                            pd_en <= 1'b1;
                        end else begin
                            if (slow) begin
                                candidate <= band;
                                band <= band + 3'(search_step);
                            end else begin
                                band <= band - 3'(search_step);
                            end
                            search_step <= search_step >> 1;
                        end
                    end
                end

                // coarse net over one window within +/-1, with the phase loop already on
                FREQUENCY: begin
                    if (counting) net <= 14'(coarse_near_next);
                    if (counting && (coarse_near_next > 5'sd1 || coarse_near_next < -5'sd1)) begin
                        timer <= '0;
                        net <= '0;
                    end else if (window_end) begin
                        timer <= '0;
                        net <= '0;
                        fine_total <= '0;
                        coarse_total <= '0;
                        transition_total <= '0;
                        state <= PHASE;
                        // the frequency pump is released here, because each jitter event holds it for a
                        // run length and a cancelling pair still moves vf, which slips the phase at the slow eye
                        fd_en <= 1'b0;
                        stage_cycles <= '0;
                    end
                    if (stage_cycles == 12'(FREQUENCY_TIMEOUT - 1)) begin
                        state <= FAILED;
                        failure_cause <= CAUSE_NO_FREQUENCY;
                    end
                end

                // fine net within +/-2 throughout, few events, and the word at the right rate
                PHASE: begin
                    if (counting) begin
                        net <= 14'(fine_near_next);
                        fine_total <= 9'(fine_total_next);
                        coarse_total <= 5'(coarse_total_next);
                        transition_total <= transition_total_next;
                    end
                    if (phase_abort || window_end) begin
                        timer <= '0;
                        net <= '0;
                        fine_total <= '0;
                        coarse_total <= '0;
                        transition_total <= '0;
                    end
                    if (phase_pass) begin
                        state <= LOCKED;
                    end else if (stage_cycles == 12'(PHASE_TIMEOUT - 1)) begin
                        state <= FAILED;
                        failure_cause <= CAUSE_NO_PHASE;
                    end
                end

                // slip watch on the fine net
                LOCKED: begin
                    if (counting) net <= 14'(fine_near_next);
                    if (counting && (fine_near_next > 5'sd2 || fine_near_next < -5'sd2)) begin
                        slip <= 1'b1;
                        timer <= '0;
                        net <= '0;
                    end else if (window_end) begin
                        timer <= '0;
                        net <= '0;
                    end
                end

                FAILED: begin
                    timer <= '0;
                    stage_cycles <= '0;
                end

                default: state <= FAILED;
            endcase

            // vi re-centred by vf trims, which act only while the frequency pump is off
            if (state == PHASE || state == LOCKED) begin
                if (trim_wait != 3'd0) begin
                    trim_wait <= trim_wait - 3'd1;
                end else if (vi_high != vi_low) begin
                    fd_trim_up <= vi_high;
                    fd_trim_dn <= vi_low;
                    trim_wait <= 3'(TRIM_GAP - 1);
                end
            end
        end
    end

endmodule
