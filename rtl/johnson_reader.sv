`timescale 1ns / 1ps

module johnson_reader (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] code_in,
    output logic [2:0] step
);

    logic [3:0] meta;
    logic [3:0] code;
    logic [2:0] position;
    logic       primed;
    logic [2:0] value;
    logic       valid;

    // two-flop synchroniser, safe because the count changes one bit an event
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            code <= '0;
        end else begin
            meta <= code_in;
            code <= meta;
        end
    end

    // codes off the counting cycle, and unknowns, decode as invalid
    always_comb begin
        valid = 1'b1;
        case (code)
            4'b0000: value = 3'd0;
            4'b0001: value = 3'd1;
            4'b0011: value = 3'd2;
            4'b0111: value = 3'd3;
            4'b1111: value = 3'd4;
            4'b1110: value = 3'd5;
            4'b1100: value = 3'd6;
            4'b1000: value = 3'd7;
            default: begin
                value = 3'd0;
                valid = 1'b0;
            end
        endcase
    end

    // the first valid code after reset sets the reference, so a random start state counts nothing
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            position <= '0;
            primed <= 1'b0;
            step <= '0;
        end else if (valid) begin
            position <= value;
            primed <= 1'b1;
            step <= primed ? value - position : 3'd0;
        end else begin
            step <= '0;
        end
    end

endmodule
