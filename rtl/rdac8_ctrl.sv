`timescale 1ns / 1ps

// Code and trim registers of rdac8. A write (we high at a rising clk edge) stores din in the input
// register, and ldac copies the input register to the DAC register that drives d, so all eight ladder
// bits change on one edge (with we and ldac on one edge, d takes the value from before the write). A
// trim write (wtrim) stores trim from din[4:0] and the atest field from din[6:5] (01 n1, 10 vdum, 00
// and 11 off) in a register of its own, which no code write touches. Reset is asserted asynchronously,
// released through two flops, and loads code 0x80 (0.81 V at the output), trim code 15 and atest off.

module rdac8_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] din,
    input  logic       we,
    input  logic       ldac,
    input  logic       wtrim,
    output logic [7:0] d,
    output logic [4:0] trim,
    output logic       at_n1,
    output logic       at_dum
);

    localparam logic [7:0] RESET_CODE = 8'h80;
    localparam logic [4:0] RESET_TRIM = 5'd15;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [7:0] input_reg;

    // reset release synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // input register
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            input_reg <= RESET_CODE;
        else if (we)
            input_reg <= din;
    end

    // DAC register
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            d <= RESET_CODE;
        else if (ldac)
            d <= input_reg;
    end

    // trim register
    // The atest field is decoded ahead of the flops, so each test-gate enable comes straight from a
    // flop and the two gates cannot both turn on for a moment while the field changes.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim <= RESET_TRIM;
            at_n1 <= 1'b0;
            at_dum <= 1'b0;
        end else if (wtrim) begin
            trim <= din[4:0];
            at_n1 <= din[6:5] == 2'b01;
            at_dum <= din[6:5] == 2'b10;
        end
    end

endmodule
