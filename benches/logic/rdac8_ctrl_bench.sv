`timescale 1ns / 1ps

// Self-checking testbench of rdac8_ctrl against rdac8_ctrl_model

module rdac8_ctrl_bench;

    localparam real HALF_PERIOD = 10.0;
    localparam int  CYCLES = 640;
    localparam int  START_RELEASE = 3;
    localparam int  RESET_CYCLE = 420;
    localparam int  RELEASE_CYCLE = 426;
    localparam int  REPORTED_MISMATCHES = 10;
    localparam logic [4:0] RESET_TRIM = 5'd15;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [7:0] din;
    logic       we;
    logic       ldac;
    logic       wtrim;
    logic [7:0] d;
    logic [4:0] trim;
    logic       at_n1;
    logic       at_dum;
    logic [7:0] expected_d;
    logic [4:0] expected_trim;
    logic       expected_at_n1;
    logic       expected_at_dum;

    int seed = 32'h5eed_0d8a;
    int failures = 0;
    int checks = 0;
    int reset_unknowns = 0;

    // stream coverage
    int same_edge = 0;
    int back_to_back = 0;
    int loads_in_reset = 0;
    int trim_writes = 0;
    int trim_with_write = 0;
    int trim_with_load = 0;
    int trim_with_both = 0;
    int trims_in_reset = 0;
    int atest_fields[4] = '{0, 0, 0, 0};
    int reset_clears_trim = 0;

    rdac8_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .din   (din),
        .we    (we),
        .ldac  (ldac),
        .wtrim (wtrim),
        .d     (d),
        .trim  (trim),
        .at_n1 (at_n1),
        .at_dum(at_dum)
    );

    rdac8_ctrl_model model (
        .clk   (clk),
        .rst_n (rst_n),
        .din   (din),
        .we    (we),
        .ldac  (ldac),
        .wtrim (wtrim),
        .d     (expected_d),
        .trim  (expected_trim),
        .at_n1 (expected_at_n1),
        .at_dum(expected_at_dum)
    );

    always #(HALF_PERIOD) clk = ~clk;

    function automatic int unknown_bits(input logic [15:0] value);
        int count = 0;
        for (int i = 0; i < 16; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                count++;
        return count;
    endfunction

    function automatic logic chance(input int percent);
        return ($unsigned($random(seed)) % 100) < percent;
    endfunction

    // Edges from the assertion of a reset up to two edges after its release are not counted as traffic.
    function automatic logic in_reset(input int cycle);
        return cycle < START_RELEASE + 2 || (cycle >= RESET_CYCLE && cycle < RELEASE_CYCLE + 2);
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED_MISMATCHES)
            $display("%s", message);
    endtask

    task automatic compare(input string where);
        checks++;
        if ({d, trim, at_n1, at_dum} !== {expected_d, expected_trim, expected_at_n1, expected_at_dum})
            fail($sformatf("mismatch at %0t (%s): d = %h, trim = %h, at_n1 = %b, at_dum = %b, expected %h, %h, %b, %b",
                           $time, where, d, trim, at_n1, at_dum,
                           expected_d, expected_trim, expected_at_n1, expected_at_dum));
        else if (at_n1 === 1'b1 && at_dum === 1'b1)
            fail($sformatf("both test gates on at %0t (%s)", $time, where));
    endtask

    task automatic check_reset(input string where);
        int unknown = unknown_bits({d, trim, at_n1, at_dum});
        reset_unknowns += unknown;
        if (unknown > 0)
            $display("%0d unknown output bits at %0t (%s): d = %b, trim = %b, at_n1 = %b, at_dum = %b",
                     unknown, $time, where, d, trim, at_n1, at_dum);
        compare(where);
    endtask

    task automatic require(input string name, input int count);
        if (count == 0)
            fail($sformatf("coverage hole: no %s in the stream", name));
    endtask

    // stream phases: random traffic, all three strobes often together, loads on every edge,
    // trim writes on every edge, sparse traffic
    task automatic drive(input int cycle);
        int we_percent;
        int ldac_percent;
        int wtrim_percent;
        logic last_ldac = ldac;

        if (cycle < 160) begin
            we_percent = 50;
            ldac_percent = 50;
            wtrim_percent = 30;
        end else if (cycle < 224) begin
            we_percent = 100;
            ldac_percent = 100;
            wtrim_percent = 50;
        end else if (cycle < 288) begin
            we_percent = 50;
            ldac_percent = 100;
            wtrim_percent = 50;
        end else if (cycle < 352) begin
            we_percent = 30;
            ldac_percent = 30;
            wtrim_percent = 100;
        end else begin
            we_percent = 30;
            ldac_percent = 30;
            wtrim_percent = 20;
        end

        din = $random(seed);
        we = chance(we_percent);
        ldac = chance(ldac_percent);
        wtrim = chance(wtrim_percent);

        if (in_reset(cycle)) begin
            if (ldac)
                loads_in_reset++;
            if (wtrim)
                trims_in_reset++;
            return;
        end
        if (we && ldac)
            same_edge++;
        if (last_ldac && ldac)
            back_to_back++;
        if (wtrim) begin
            trim_writes++;
            atest_fields[din[6:5]]++;
            if (we && ldac)
                trim_with_both++;
            else if (we)
                trim_with_write++;
            else if (ldac)
                trim_with_load++;
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'b1;
        din = 8'h00;
        we = 1'b0;
        ldac = 1'b0;
        wtrim = 1'b0;

        // power-up reset ahead of the first edge, with every output still unknown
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
                // the reset in the stream must have a trim register to clear
                if ({expected_trim, expected_at_n1, expected_at_dum} != {RESET_TRIM, 2'b00})
                    reset_clears_trim++;
                #3 rst_n = 1'b0;
                #1 check_reset("reset asserted in the stream");
            end
            if (cycle == RELEASE_CYCLE + 2)
                check_reset("reset released in the stream");
        end

        @(negedge clk);
        compare("stream end");

        require("write and load on one edge", same_edge);
        require("loads on consecutive edges", back_to_back);
        require("load under reset", loads_in_reset);
        require("trim write under reset", trims_in_reset);
        require("trim write alone", trim_writes - trim_with_write - trim_with_load - trim_with_both);
        require("trim write with a write", trim_with_write);
        require("trim write with a load", trim_with_load);
        require("trim write with a write and a load", trim_with_both);
        for (int field = 0; field < 4; field++)
            require($sformatf("trim write of atest field %b", 2'(field)), atest_fields[field]);
        require("trim to clear at the reset in the stream", reset_clears_trim);

        $display("same_edge_cycles %0d, back_to_back_loads %0d, loads_under_reset %0d",
                 same_edge, back_to_back, loads_in_reset);
        $display("trim_writes %0d (with we %0d, with ldac %0d, with both %0d), trim_writes_under_reset %0d, atest_fields %0d %0d %0d %0d",
                 trim_writes, trim_with_write, trim_with_load, trim_with_both, trims_in_reset,
                 atest_fields[0], atest_fields[1], atest_fields[2], atest_fields[3]);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
