`timescale 1ns / 1ps

// clk_word runs at twice clk_logic with rising edges aligned, so the pair read
// at a clk_logic edge is the two words captured on the previous two clk_word edges
module word_capture (
    input  logic         clk_word,
    input  logic         clk_logic,
    input  logic         rst_word_n,
    input  logic         rst_logic_n,
    input  logic [63:0]  data,
    output logic [127:0] word
);

    logic [63:0] latest;
    logic [63:0] earlier;

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            latest <= '0;
            earlier <= '0;
        end else begin
            latest <= data;
            earlier <= latest;
        end
    end

    always_ff @(posedge clk_logic or negedge rst_logic_n) begin
        if (!rst_logic_n) word <= '0;
        else word <= {latest, earlier};
    end

endmodule
