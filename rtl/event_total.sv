`timescale 1ns / 1ps

// saturating 16-bit event total; the high byte takes the low byte's carry a cycle later
module event_total (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [2:0]  step,
    output logic [15:0] total
);

    logic [8:0] low_sum;
    logic [7:0] low;
    logic [7:0] high;
    logic       carry;
    logic       saturated;

    assign low_sum = {1'b0, low} + {6'b0, step};
    assign total = saturated ? '1 : {high, low};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low <= '0;
            high <= '0;
            carry <= 1'b0;
            saturated <= 1'b0;
        end else if (clear) begin
            low <= '0;
            high <= '0;
            carry <= 1'b0;
            saturated <= 1'b0;
        end else begin
            low <= low_sum[7:0];
            carry <= low_sum[8];
            if (carry) begin
                if (high == '1) saturated <= 1'b1;
                else high <= high + 8'd1;
            end
        end
    end

endmodule
