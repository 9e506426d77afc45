`timescale 1ns / 1ps

// Code register of rdac8. A write (we high at a rising clk edge) stores din in the
// input register, and ldac high at a rising edge copies the input register to the
// DAC register that drives d, so all eight ladder bits change on one edge. With we
// and ldac high on the same edge, the DAC register takes the value written before
// that edge. Reset is asserted asynchronously, released through two flops, and loads
// 0x80 (mid-scale, 0.81 V at the output) into both registers.

module rdac8_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] din,
    input  logic       we,
    input  logic       ldac,
    output logic [7:0] d
);

    localparam logic [7:0] RESET_CODE = 8'h80;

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

endmodule
