`timescale 1ns / 1ps

// ones of 128 bits in two registered stages: eight counts of 16 bits, then their sum
module ones_count (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [127:0] bits,
    output logic [7:0]   count
);

    logic [1:0] pairs [64];
    logic [2:0] quads [32];
    logic [3:0] octets [16];
    logic [4:0] sixteens [8];
    logic [4:0] sixteen_counts [8];
    logic [5:0] thirty_twos [4];
    logic [6:0] sixty_fours [2];

    always_comb begin
        for (int i = 0; i < 64; i++) pairs[i] = {1'b0, bits[2 * i]} + {1'b0, bits[2 * i + 1]};
        for (int i = 0; i < 32; i++) quads[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
        for (int i = 0; i < 16; i++) octets[i] = {1'b0, quads[2 * i]} + {1'b0, quads[2 * i + 1]};
        for (int i = 0; i < 8; i++) sixteens[i] = {1'b0, octets[2 * i]} + {1'b0, octets[2 * i + 1]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 8; i++) sixteen_counts[i] <= '0;
        end else begin
            for (int i = 0; i < 8; i++) sixteen_counts[i] <= sixteens[i];
        end
    end

    always_comb begin
        for (int i = 0; i < 4; i++) thirty_twos[i] = {1'b0, sixteen_counts[2 * i]} + {1'b0, sixteen_counts[2 * i + 1]};
        for (int i = 0; i < 2; i++) sixty_fours[i] = {1'b0, thirty_twos[2 * i]} + {1'b0, thirty_twos[2 * i + 1]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else count <= {1'b0, sixty_fours[0]} + {1'b0, sixty_fours[1]};
    end

endmodule
