`timescale 1ns / 1ps

// Reference model of the rdac8_ctrl registers for the self-checking bench

module rdac8_ctrl_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] din,
    input  logic       we,
    input  logic       ldac,
    output logic [7:0] d
);

    localparam logic [7:0] RESET_CODE = 8'h80;

    int         edges_since_release;
    logic [7:0] written;

    // The first two edges after release still see reset, so writes and loads count from the third.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges_since_release = 0;
            written = RESET_CODE;
            d = RESET_CODE;
        end else if (edges_since_release < 2) begin
            edges_since_release = edges_since_release + 1;
        end else begin
            // load before write, so a load on a write edge takes the old value
            if (ldac)
                d = written;
            if (we)
                written = din;
        end
    end

endmodule
