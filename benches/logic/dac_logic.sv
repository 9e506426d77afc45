`timescale 1ns / 1ps

// Logic of the whole-circuit transients: the code sequencer feeding rdac8_ctrl.

module dac_logic #(
    parameter bit RAMP = 1'b0
) (
    input  logic       clk,
    input  logic       rst_n,
    output logic [7:0] d,
    output logic [7:0] code
);

    logic [7:0] din;
    logic       we;
    logic       ldac;

    code_sequencer #(.RAMP(RAMP)) sequencer (
        .clk  (clk),
        .rst_n(rst_n),
        .din  (din),
        .we   (we),
        .ldac (ldac),
        .code (code)
    );

    rdac8_ctrl ctrl (
        .clk  (clk),
        .rst_n(rst_n),
        .din  (din),
        .we   (we),
        .ldac (ldac),
        .d    (d)
    );

endmodule
