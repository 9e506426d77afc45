// rdac8 behavioural model: fitted ladder weights, gain-of-two divider, slew-limited two-pole amplifier
`include "constants.vams"
`include "disciplines.vams"

// 1 for a code bit above half the supply, through a smooth threshold
`define BIT(pin) (0.5 * (1.0 + tanh((V(pin, vss) - 0.5 * V(vdd, vss)) / threshold_width)))

module rdac8(d0, d1, d2, d3, d4, d5, d6, d7, vrefh, vrefl, out, vdd, vss);
    input d0, d1, d2, d3, d4, d5, d6, d7, vrefh, vrefl, vdd, vss;
    inout out;
    electrical d0, d1, d2, d3, d4, d5, d6, d7, vrefh, vrefl, out, vdd, vss;
    electrical ladder, first, second;

    // ladder: output at code 0 and each bit's step, as shares of vrefh - vrefl
    parameter real ladder_offset = 0.0;
    parameter real weight0 = 1.0 / 256 from (0:1);
    parameter real weight1 = 2.0 / 256 from (0:1);
    parameter real weight2 = 4.0 / 256 from (0:1);
    parameter real weight3 = 8.0 / 256 from (0:1);
    parameter real weight4 = 16.0 / 256 from (0:1);
    parameter real weight5 = 32.0 / 256 from (0:1);
    parameter real weight6 = 64.0 / 256 from (0:1);
    parameter real weight7 = 128.0 / 256 from (0:1);

    // ladder output: resistance, capacitance to ground with the amplifier's input in place,
    // and the input pair's charge that a rising or falling difference moves
    parameter real ladder_ohm = 12e3 from (0:inf);
    parameter real ladder_farad = 0.5e-12 from [0:inf);
    parameter real gate_rise_farad = 0.0 from [0:inf);
    parameter real gate_fall_farad = 0.0 from [0:inf);

    // out over the feedback tap
    parameter real divider = 2.0 from (1:inf);

    // amplifier, unloaded: DC gain, gain-bandwidth and second pole (Hz), slew (V/s), output resistance
    parameter real gain = 3000.0 from (1:inf);
    parameter real gbw = 30e6 from (0:inf);
    parameter real pole2 = 30e6 from (0:inf);
    parameter real slew_rise = 30e6 from (0:inf);
    parameter real slew_fall = 30e6 from (0:inf);
    parameter real rout = 150.0 from (0:inf);

    // threshold width of the code inputs (V)
    parameter real threshold_width = 0.03 from (0:inf);

    // The amplifier's states are charges on 1 pF, so that their currents stay near those
    // of the circuit and the simulator's current tolerances still apply.
    localparam real scale = 1e-12;

    real code_share, target, difference, rate, drive, steer, gate_charge;

    analog begin
        // ladder
        code_share = ladder_offset
            + weight0 * `BIT(d0) + weight1 * `BIT(d1) + weight2 * `BIT(d2) + weight3 * `BIT(d3)
            + weight4 * `BIT(d4) + weight5 * `BIT(d5) + weight6 * `BIT(d6) + weight7 * `BIT(d7);
        target = V(vrefl, vss) + V(vrefh, vrefl) * code_share;

        difference = V(ladder, vss) - V(out, vss) / divider;
        rate = `M_TWO_PI * gbw * difference;

        // The PMOS pair's tail follows the lower of its two gates, so a large difference of
        // either sign leaves one gate swinging against the tail. steer shares the charge between
        // the two cases as the first stage shares its current.
        steer = 0.5 * (1.0 + tanh(rate / slew_rise));
        gate_charge = difference * (gate_rise_farad * steer + gate_fall_farad * (1.0 - steer));
        I(ladder, vss) <+ (V(ladder, vss) - target) / ladder_ohm + ddt(ladder_farad * V(ladder, vss) + gate_charge);

        // first stage into the compensation, limited by tanh to the slew rate
        if (rate > 0)
            drive = slew_rise * tanh(rate / slew_rise);
        else
            drive = slew_fall * tanh(rate / slew_fall);
        I(first, vss) <+ scale * (ddt(V(first, vss)) + `M_TWO_PI * gbw / gain * V(first, vss) - drive);

        // second pole
        I(second, vss) <+ scale * (ddt(V(second, vss)) + `M_TWO_PI * pole2 * (V(second, vss) - V(first, vss)));

        // output stage
        I(out, vss) <+ (V(out, vss) - V(second, vss)) / rout;
    end
endmodule
