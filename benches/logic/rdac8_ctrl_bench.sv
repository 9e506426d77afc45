`timescale 1ns / 1ps

// Self-checking testbench of rdac8_ctrl against rdac8_ctrl_model

module rdac8_ctrl_bench;

    localparam real HALF_PERIOD = 10.0;
    localparam int  CYCLES = 640;
    localparam int  START_RELEASE = 3;
    localparam int  RESET_CYCLE = 420;
    localparam int  RELEASE_CYCLE = 426;
    localparam int  REPORTED_MISMATCHES = 10;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [7:0] din;
    logic       we;
    logic       ldac;
    logic [7:0] d;
    logic [7:0] expected;

    int seed = 32'h5eed_0d8a;
    int failures = 0;
    int checks = 0;
    int reset_unknowns = 0;
    int same_edge = 0;
    int back_to_back = 0;
    int loads_in_reset = 0;

    rdac8_ctrl dut (
        .clk  (clk),
        .rst_n(rst_n),
        .din  (din),
        .we   (we),
        .ldac (ldac),
        .d    (d)
    );

    rdac8_ctrl_model model (
        .clk  (clk),
        .rst_n(rst_n),
        .din  (din),
        .we   (we),
        .ldac (ldac),
        .d    (expected)
    );

    always #(HALF_PERIOD) clk = ~clk;

    function automatic int unknown_bits(input logic [7:0] value);
        int count = 0;
        for (int i = 0; i < 8; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                count++;
        return count;
    endfunction

    function automatic logic chance(input int percent);
        return ($unsigned($random(seed)) % 100) < percent;
    endfunction

    task automatic compare(input string where);
        checks++;
        if (d !== expected) begin
            failures++;
            if (failures <= REPORTED_MISMATCHES)
                $display("mismatch at %0t (%s): d = %h, expected %h", $time, where, d, expected);
        end
    endtask

    task automatic check_reset(input string where);
        int unknown = unknown_bits(d);
        reset_unknowns += unknown;
        if (unknown > 0)
            $display("%0d unknown bits of d at %0t (%s): d = %b", unknown, $time, where, d);
        compare(where);
    endtask

    // stream phases: random traffic, writes with loads on every edge, loads on every edge, sparse traffic
    task automatic drive(input int cycle);
        int we_percent;
        int ldac_percent;
        logic last_ldac = ldac;

        if (cycle < 160) begin
            we_percent = 50;
            ldac_percent = 50;
        end else if (cycle < 224) begin
            we_percent = 100;
            ldac_percent = 100;
        end else if (cycle < 288) begin
            we_percent = 50;
            ldac_percent = 100;
        end else begin
            we_percent = 30;
            ldac_percent = 30;
        end

        din = $random(seed);
        we = chance(we_percent);
        ldac = chance(ldac_percent);

        if (we && ldac)
            same_edge++;
        if (last_ldac && ldac)
            back_to_back++;
        if (ldac && (!rst_n || cycle < START_RELEASE + 2))
            loads_in_reset++;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'b1;
        din = 8'h00;
        we = 1'b0;
        ldac = 1'b0;

        // power-up reset ahead of the first edge, with d still unknown
        #1 rst_n = 1'b0;
        #1 check_reset("power-up reset asserted");

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clk);
            compare("stream");
            drive(cycle);

            if (cycle == START_RELEASE || cycle == RELEASE_CYCLE)
                #5 rst_n = 1'b1;
            if (cycle == START_RELEASE + 2)
                check_reset("power-up reset released");
            if (cycle == RESET_CYCLE) begin
                #3 rst_n = 1'b0;
                #1 check_reset("reset asserted in the stream");
            end
            if (cycle == RELEASE_CYCLE + 2)
                check_reset("reset released in the stream");
        end

        @(negedge clk);
        compare("stream end");

        $display("same_edge_cycles %0d, back_to_back_loads %0d, loads_under_reset %0d",
                 same_edge, back_to_back, loads_in_reset);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
