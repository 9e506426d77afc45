`timescale 1ns / 1ps

// Bench-side code stream for rdac8_ctrl: one code per four-clock slot. Each slot
// writes its code with we and loads it with ldac one clock later, so the DAC
// register changes on the slot's first edge. code is the value that d must hold
// through the slot, for the deck to read back at the end of each slot.

module code_sequencer #(
    parameter bit RAMP = 1'b0,
    parameter int START = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    output logic [7:0] din,
    output logic       we,
    output logic       ldac,
    output logic [7:0] code
);

    // full-scale steps and the major carries in both directions
    function automatic logic [7:0] sequence_code(input int slot);
        if (RAMP)
            return slot[7:0];
        case (slot % 16)
            0:  return 8'd0;
            1:  return 8'd255;
            2:  return 8'd0;
            3:  return 8'd127;
            4:  return 8'd128;
            5:  return 8'd127;
            6:  return 8'd63;
            7:  return 8'd64;
            8:  return 8'd191;
            9:  return 8'd192;
            10: return 8'd191;
            11: return 8'd31;
            12: return 8'd32;
            13: return 8'd224;
            14: return 8'd223;
            default: return 8'd255;
        endcase
    endfunction

    int tick;
    int write_slot;
    int load_slot;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            tick <= 0;
        else
            tick <= tick + 1;
    end

    // The start-up slots keep the first write clear of the reset synchroniser in rdac8_ctrl.
    assign write_slot = (tick - START) / 4;
    assign load_slot  = (tick - START - 2) / 4;

    assign din  = sequence_code(write_slot);
    assign we   = tick >= START && (tick - START) % 4 == 0;
    assign ldac = tick >= START && (tick - START) % 4 == 1;
    assign code = tick >= START + 2 ? sequence_code(load_slot) : 8'h80;

endmodule
