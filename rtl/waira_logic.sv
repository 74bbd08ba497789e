`timescale 1ns / 1ps

module waira_logic (
    input  logic         clk_word,
    input  logic         clk_logic,
    input  logic         rst_n,
    input  logic [63:0]  data,
    input  logic [3:0]   fd_up_c,
    input  logic [3:0]   fd_dn_c,
    input  logic [3:0]   fd_up_f,
    input  logic [3:0]   fd_dn_f,
    input  logic         vi_low,
    input  logic         vi_high,
    input  logic [3:0]   address,
    input  logic [7:0]   write_data,
    input  logic         write_enable,
    output logic [15:0]  read_data,
    output logic [127:0] word,
    output logic [2:0]   band,
    output logic         fd_en,
    output logic         pd_en,
    output logic         vf_preset,
    output logic         fd_trim_up,
    output logic         fd_trim_dn,
    output logic         lock,
    output logic         failure
);

    logic        rst_word_n;
    logic        rst_logic_n;
    logic [2:0]  coarse_up;
    logic [2:0]  coarse_dn;
    logic [2:0]  fine_up;
    logic [2:0]  fine_dn;
    logic [1:0]  vi_low_meta;
    logic [1:0]  vi_high_meta;
    logic        last_bit;
    logic [7:0]  transitions;
    logic        restart;
    logic        clear_errors;
    logic [1:0]  checker_mode;
    logic        band_override_enable;
    logic [2:0]  band_override;
    logic [2:0]  state;
    logic [1:0]  failure_cause;
    logic        slip;
    logic [15:0] acquisition_cycles;
    logic        checker_synced;
    logic [31:0] errors;

    reset_sync word_reset (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));
    reset_sync logic_reset (.clk(clk_logic), .rst_n(rst_n), .rst_sync_n(rst_logic_n));

    word_capture capture (
        .clk_word(clk_word), .clk_logic(clk_logic), .rst_word_n(rst_word_n), .rst_logic_n(rst_logic_n),
        .data(data), .word(word)
    );

    // event counts
    johnson_reader read_up_c (.clk(clk_logic), .rst_n(rst_logic_n), .code_in(fd_up_c), .step(coarse_up));
    johnson_reader read_dn_c (.clk(clk_logic), .rst_n(rst_logic_n), .code_in(fd_dn_c), .step(coarse_dn));
    johnson_reader read_up_f (.clk(clk_logic), .rst_n(rst_logic_n), .code_in(fd_up_f), .step(fine_up));
    johnson_reader read_dn_f (.clk(clk_logic), .rst_n(rst_logic_n), .code_in(fd_dn_f), .step(fine_dn));

    // vi window flags
    always_ff @(posedge clk_logic or negedge rst_logic_n) begin
        if (!rst_logic_n) begin
            vi_low_meta <= '0;
            vi_high_meta <= '0;
        end else begin
            vi_low_meta <= {vi_low_meta[0], vi_low};
            vi_high_meta <= {vi_high_meta[0], vi_high};
        end
    end

    // transitions in the word, the one across the word boundary included, two cycles after the word
    ones_count edges (.clk(clk_logic), .rst_n(rst_logic_n), .bits(word ^ {word[126:0], last_bit}),
                      .count(transitions));

    always_ff @(posedge clk_logic or negedge rst_logic_n) begin
        if (!rst_logic_n) last_bit <= 1'b0;
        else last_bit <= word[127];
    end

    prbs_checker prbs (
        .clk(clk_logic), .rst_n(rst_logic_n), .mode(checker_mode), .clear(clear_errors || restart),
        .word(word), .synced(checker_synced), .errors(errors)
    );

    sequencer acquisition (
        .clk(clk_logic), .rst_n(rst_logic_n), .restart(restart),
        .band_override_enable(band_override_enable), .band_override(band_override),
        .coarse_up(coarse_up), .coarse_dn(coarse_dn), .fine_up(fine_up), .fine_dn(fine_dn),
        .transitions(transitions), .vi_low(vi_low_meta[1]), .vi_high(vi_high_meta[1]),
        .band(band), .fd_en(fd_en), .pd_en(pd_en), .vf_preset(vf_preset),
        .fd_trim_up(fd_trim_up), .fd_trim_dn(fd_trim_dn),
        .state(state), .lock(lock), .failure(failure), .failure_cause(failure_cause),
        .slip(slip), .acquisition_cycles(acquisition_cycles)
    );

    registers control (
        .clk(clk_logic), .rst_n(rst_logic_n), .address(address), .write_data(write_data),
        .write_enable(write_enable), .read_data(read_data),
        .restart(restart), .clear_errors(clear_errors), .checker_mode(checker_mode),
        .band_override_enable(band_override_enable), .band_override(band_override),
        .state(state), .lock(lock), .failure(failure), .failure_cause(failure_cause), .band(band),
        .checker_synced(checker_synced), .slip(slip), .errors(errors),
        .coarse_up(coarse_up), .coarse_dn(coarse_dn), .fine_up(fine_up), .fine_dn(fine_dn),
        .acquisition_cycles(acquisition_cycles)
    );

endmodule
