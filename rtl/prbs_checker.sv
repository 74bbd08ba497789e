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

    // history[j] is sequence bit n - 31 + j, so history[30] is the newest
    function automatic logic [127:0] extend(input logic [30:0] history, input logic prbs31);
        logic [158:0] bits;
        bits = {128'b0, history};
        for (int i = 0; i < 128; i++) begin
            if (prbs31) bits[31 + i] = bits[i] ^ bits[i + 3];
            else bits[31 + i] = bits[24 + i] ^ bits[25 + i];
        end
        return bits[158:31];
    endfunction

    function automatic logic [7:0] popcount(input logic [127:0] bits);
        logic [3:0] group [16];
        logic [7:0] total;
        for (int g = 0; g < 16; g++) begin
            group[g] = '0;
            for (int b = 0; b < 8; b++) group[g] = group[g] + {3'b0, bits[8 * g + b]};
        end
        total = '0;
        for (int g = 0; g < 16; g++) total = total + {4'b0, group[g]};
        return total;
    endfunction

    logic         active;
    logic         prbs31;
    logic [30:0]  history;
    logic [127:0] expected;
    logic [127:0] mismatch;
    logic         seeded;
    logic         checking;
    logic [7:0]   word_errors;
    logic [2:0]   bad_words;
    logic [1:0]   mode_seen;
    logic [32:0]  sum;

    assign active = (mode == MODE_PRBS7) || (mode == MODE_PRBS31);
    assign prbs31 = (mode == MODE_PRBS31);
    assign expected = extend(history, prbs31);
    assign word_errors = popcount(mismatch);
    assign sum = {1'b0, errors} + {25'b0, word_errors};

    // an all-zero seed would match a dead line, so it never counts as seeded
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            mismatch <= '0;
            seeded <= 1'b0;
            checking <= 1'b0;
            synced <= 1'b0;
            bad_words <= '0;
            mode_seen <= '0;
        end else begin
            mode_seen <= mode;
            checking <= 1'b0;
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
            if (checking && synced) begin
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) errors <= '0;
        else if (clear) errors <= '0;
        else if (checking) errors <= sum[32] ? '1 : sum[31:0];
    end

endmodule
