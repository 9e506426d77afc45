`timescale 1ns / 1ps

// Reference model of the rdac8_ctrl registers for the self-checking bench

module rdac8_ctrl_model (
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

    // atest field
    localparam logic [1:0] ATEST_OFF = 2'b00;
    localparam logic [1:0] ATEST_N1 = 2'b01;
    localparam logic [1:0] ATEST_VDUM = 2'b10;

    int         edges_since_release;
    logic [7:0] written;
    logic [1:0] atest;

    // The first two edges after release still see reset, so writes and loads count from the third.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges_since_release = 0;
            written = RESET_CODE;
            d = RESET_CODE;
            trim = RESET_TRIM;
            atest = ATEST_OFF;
        end else if (edges_since_release < 2) begin
            edges_since_release = edges_since_release + 1;
        end else begin
            // load before write, so a load on a write edge takes the old value
            if (ldac)
                d = written;
            if (we)
                written = din;
            if (wtrim) begin
                trim = din[4:0];
                atest = din[6:5];
            end
        end
    end

    // 2'b11 selects nothing, as 2'b00 does
    assign at_n1 = atest == ATEST_N1;
    assign at_dum = atest == ATEST_VDUM;

endmodule
