`timescale 1ns / 1ps

module prbs_checker (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [1:0]   mode,
    input  logic         clear,
    input  logic [127:0] word,
    output logic         synced,
    output logic [31:0]  errors
);

    localparam logic [1:0] MODE_PRBS7 = 2'd1;
    localparam logic [1:0] MODE_PRBS31 = 2'd2;
    localparam int LOSS_BITS = 32;
    localparam int LOSS_WORDS = 4;

    // history[j] is sequence bit n - 31 + j, so history[30] is the newest. Each predicted bit is
    // the parity of a constant set of history bits, which keeps the PRBS7 recurrence from chaining
    function automatic logic [127:0] extend(input logic [30:0] history, input logic prbs31);
        logic [30:0]  taps [159];
        logic [127:0] bits;
        for (int j = 0; j < 31; j++) taps[j] = 31'(1) << j;
        for (int i = 0; i < 128; i++) begin
            if (prbs31) taps[31 + i] = taps[i] ^ taps[i + 3];
            else taps[31 + i] = taps[24 + i] ^ taps[25 + i];
        end
        for (int i = 0; i < 128; i++) bits[i] = ^(history & taps[31 + i]);
        return bits;
    endfunction

    logic         active;
    logic         prbs31;
    logic [30:0]  history;
    logic [127:0] expected;
    logic [127:0] mismatch;
    logic         seeded;
    logic         checking;
    logic         partly_counted;
    logic [7:0]   word_errors;
    logic         counted;
    logic [2:0]   bad_words;
    logic [1:0]   mode_seen;
    logic [16:0]  low_sum;
    logic [15:0]  errors_low;
    logic [15:0]  errors_high;
    logic         carry;
    logic         saturated;

    assign active = (mode == MODE_PRBS7) || (mode == MODE_PRBS31);
    assign expected = prbs31 ? extend(history, 1'b1) : extend(history, 1'b0);
    assign low_sum = {1'b0, errors_low} + {9'b0, word_errors};
    assign errors = saturated ? '1 : {errors_high, errors_low};

    // the count of a compared word is ready two cycles after its mismatches
    ones_count mismatches (.clk(clk), .rst_n(rst_n), .bits(mismatch), .count(word_errors));

    // an all-zero seed would match a dead line, so it never counts as seeded
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            mismatch <= '0;
            seeded <= 1'b0;
            checking <= 1'b0;
            partly_counted <= 1'b0;
            counted <= 1'b0;
            synced <= 1'b0;
            bad_words <= '0;
            mode_seen <= '0;
            prbs31 <= 1'b0;
        end else begin
            // the prediction only counts while the mode equals the one seen, so its select can be registered
            mode_seen <= mode;
            prbs31 <= (mode == MODE_PRBS31);
            checking <= 1'b0;
            partly_counted <= checking && !clear;
            counted <= partly_counted && !clear;
            if (!active || mode != mode_seen) begin
                seeded <= 1'b0;
                synced <= 1'b0;
                bad_words <= '0;
                history <= '0;
            end else if (!synced) begin
                if (seeded && expected == word && (prbs31 ? |history : |history[30:24])) begin
                    synced <= 1'b1;
                    history <= expected[127:97];
                end else begin
                    seeded <= 1'b1;
                    history <= word[127:97];
                end
            end else begin
                history <= expected[127:97];
                mismatch <= expected ^ word;
                checking <= 1'b1;
            end

            // sync is dropped after LOSS_WORDS words in a row with more than LOSS_BITS errors
            if (counted && synced) begin
                if (word_errors > 8'(LOSS_BITS)) begin
                    bad_words <= bad_words + 3'd1;
                    if (bad_words == 3'(LOSS_WORDS - 1)) begin
                        synced <= 1'b0;
                        seeded <= 1'b0;
                        bad_words <= '0;
                    end
                end else begin
                    bad_words <= '0;
                end
            end
        end
    end

    // the high half takes the low half's carry a cycle later, which keeps the adder short
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors_low <= '0;
            errors_high <= '0;
            carry <= 1'b0;
            saturated <= 1'b0;
        end else if (clear) begin
            errors_low <= '0;
            errors_high <= '0;
            carry <= 1'b0;
            saturated <= 1'b0;
        end else begin
            carry <= counted && low_sum[16];
            if (counted) errors_low <= low_sum[15:0];
            if (carry) begin
                if (errors_high == '1) saturated <= 1'b1;
                else errors_high <= errors_high + 16'd1;
            end
        end
    end

endmodule
