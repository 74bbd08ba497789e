`timescale 1ns / 1ps

module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  address,
    input  logic [7:0]  write_data,
    input  logic        write_enable,
    output logic [15:0] read_data,
    output logic        restart,
    output logic        clear_errors,
    output logic [1:0]  checker_mode,
    output logic        band_override_enable,
    output logic [2:0]  band_override,
    input  logic [2:0]  state,
    input  logic        lock,
    input  logic        failure,
    input  logic [1:0]  failure_cause,
    input  logic [2:0]  band,
    input  logic        checker_synced,
    input  logic        slip,
    input  logic [31:0] errors,
    input  logic [2:0]  coarse_up,
    input  logic [2:0]  coarse_dn,
    input  logic [2:0]  fine_up,
    input  logic [2:0]  fine_dn,
    input  logic [15:0] acquisition_cycles
);

    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] STATUS = 4'h1;
    localparam logic [3:0] ERRORS_LOW = 4'h2;
    localparam logic [3:0] ERRORS_HIGH = 4'h3;
    localparam logic [3:0] COARSE_UP = 4'h4;
    localparam logic [3:0] COARSE_DOWN = 4'h5;
    localparam logic [3:0] FINE_UP = 4'h6;
    localparam logic [3:0] FINE_DOWN = 4'h7;
    localparam logic [3:0] ACQUISITION = 4'h8;

    logic [3:0]  bus_address;
    logic [7:0]  bus_write_data;
    logic        bus_write_enable;
    logic [15:0] coarse_up_total;
    logic [15:0] coarse_dn_total;
    logic [15:0] fine_up_total;
    logic [15:0] fine_dn_total;

    // the bus is registered at the port, so the decode starts from a flip-flop and not from the
    // hold buffers that the port's zero minimum delay needs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bus_address <= STATUS;
            bus_write_data <= '0;
            bus_write_enable <= 1'b0;
        end else begin
            bus_address <= address;
            bus_write_data <= write_data;
            bus_write_enable <= write_enable;
        end
    end

    // control
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart <= 1'b0;
            clear_errors <= 1'b0;
            checker_mode <= 2'd2;
            band_override_enable <= 1'b0;
            band_override <= 3'd4;
        end else begin
            restart <= 1'b0;
            clear_errors <= 1'b0;
            if (bus_write_enable && bus_address == CONTROL) begin
                restart <= bus_write_data[0];
                clear_errors <= bus_write_data[1];
                checker_mode <= bus_write_data[3:2];
                band_override_enable <= bus_write_data[4];
                band_override <= bus_write_data[7:5];
            end
        end
    end

    // event totals since reset or restart
    event_total coarse_up_events (.clk(clk), .rst_n(rst_n), .clear(restart), .step(coarse_up), .total(coarse_up_total));
    event_total coarse_dn_events (.clk(clk), .rst_n(rst_n), .clear(restart), .step(coarse_dn), .total(coarse_dn_total));
    event_total fine_up_events (.clk(clk), .rst_n(rst_n), .clear(restart), .step(fine_up), .total(fine_up_total));
    event_total fine_dn_events (.clk(clk), .rst_n(rst_n), .clear(restart), .step(fine_dn), .total(fine_dn_total));

    // read port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (bus_address)
                CONTROL: read_data <= {8'b0, band_override, band_override_enable, checker_mode, 2'b0};
                STATUS: read_data <= {4'b0, slip, checker_synced, band, failure_cause, failure, lock, state};
                ERRORS_LOW: read_data <= errors[15:0];
                ERRORS_HIGH: read_data <= errors[31:16];
                COARSE_UP: read_data <= coarse_up_total;
                COARSE_DOWN: read_data <= coarse_dn_total;
                FINE_UP: read_data <= fine_up_total;
                FINE_DOWN: read_data <= fine_dn_total;
                ACQUISITION: read_data <= acquisition_cycles;
                default: read_data <= '0;
            endcase
        end
    end

endmodule
