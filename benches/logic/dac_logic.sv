`timescale 1ns / 1ps

// Logic of the whole-circuit transients: clock, reset, code sequencer and rdac8_ctrl.

module dac_logic #(
    parameter bit RAMP = 1'b0
) (
    output logic [7:0] d,
    output logic [4:0] trim,
    output logic       at_n1,
    output logic       at_dum,
    output logic [7:0] code
);

    // 8 MHz clock, first rising edge at 62.5 ns, reset low from 20 ns to 200 ns
    localparam real HALF_PERIOD = 62.5;
    localparam real RESET_START = 20.0;
    localparam real RESET_END = 200.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] din;
    logic       we;
    logic       ldac;
    logic [7:0] slot_code;

    // The clock and reset stay inside Icarus, so their edges cost the analog solver no time points.
    always #(HALF_PERIOD) clk = ~clk;

    initial begin
        #(RESET_START) rst_n = 1'b0;
        #(RESET_END - RESET_START) rst_n = 1'b1;
    end

    code_sequencer #(.RAMP(RAMP)) sequencer (
        .clk  (clk),
        .rst_n(rst_n),
        .din  (din),
        .we   (we),
        .ldac (ldac),
        .code (slot_code)
    );

    // d_cosim loses an output change that another one follows within a third of its 1 ns delay,
    // so code moves 1 ns after the clock edge, clear of d (one 0.1 ns flop delay after it).
    assign #1 code = slot_code;

    // No trim write, so the trim and the test gates keep their reset state (code 15, atest off).
    rdac8_ctrl ctrl (
        .clk   (clk),
        .rst_n (rst_n),
        .din   (din),
        .we    (we),
        .ldac  (ldac),
        .wtrim (1'b0),
        .d     (d),
        .trim  (trim),
        .at_n1 (at_n1),
        .at_dum(at_dum)
    );

endmodule
