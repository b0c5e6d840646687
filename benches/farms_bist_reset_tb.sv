`timescale 1ns / 1ps

module farms_bist_reset_tb;

    // FIXED PINS
    logic        CLK = 0;
    logic        RST_N = 1;
    logic        BIST_START = 0;
    logic        CEN = 1, WE = 1;
    logic [3:0]  ADDR = 4'ha;
    logic [15:0] DIN = 16'hc35a;
    logic [15:0] Q = 16'h9669;
    logic        FLAG = 1;

    logic        BIST_OUT, CORE_CEN, CORE_WE, TEST, INTEG, SWAP, ZERO, FIRE;
    logic [3:0]  CORE_A;
    logic [15:0] CORE_D;

    farms_bist bist (.*);

    // OUTPUT CHECK
    // Each output counts once if it was ever unknown, and every wrong value is a failure.
    bit unknown [10];
    int failures = 0;

    task automatic check_port(input string moment, input int port, input string name, input logic [15:0] seen,
                              input logic [15:0] idle);
        if ($isunknown(seen)) unknown[port] = 1;
        if (seen !== idle) begin
            failures++;
            $display("FAIL %s: %s is %h, idle is %h", moment, name, seen, idle);
        end
    endtask

    task automatic check(input string moment);
        check_port(moment, 0, "BIST_OUT", 16'(BIST_OUT), 16'(0));
        check_port(moment, 1, "CORE_CEN", 16'(CORE_CEN), 16'(CEN));
        check_port(moment, 2, "CORE_WE", 16'(CORE_WE), 16'(WE));
        check_port(moment, 3, "CORE_A", 16'(CORE_A), 16'(ADDR));
        check_port(moment, 4, "CORE_D", CORE_D, DIN);
        check_port(moment, 5, "TEST", 16'(TEST), 16'(0));
        check_port(moment, 6, "INTEG", 16'(INTEG), 16'(0));
        check_port(moment, 7, "SWAP", 16'(SWAP), 16'(0));
        check_port(moment, 8, "ZERO", 16'(ZERO), 16'(0));
        check_port(moment, 9, "FIRE", 16'(FIRE), 16'(0));
    endtask

    // RESET THROUGH RST_N ALONE
    // The clock stays low until RST_N is asserted, so the assert must act without it. It then runs,
    // because the release is synchronous.
    int count;

    initial begin
        #19;
        count = $isunknown(TEST) + $isunknown(INTEG) + $isunknown(SWAP) + $isunknown(ZERO) + $isunknown(FIRE)
              + $isunknown(BIST_OUT) + $isunknown(CORE_CEN);
        $display("outputs unknown before RST_N: %0d of 7 that no pin sets", count);
        #1 RST_N = 0;
        #1 check("RST_N asserted, clock stopped");
        #19;
        repeat (4) begin
            #5 CLK = 1;
            #5 CLK = 0;
        end
        check("RST_N asserted, clock running");
        RST_N = 1;
        repeat (40) begin
            #5 CLK = 1;
            #1 check("after release");
            #4 CLK = 0;
        end
        count = 0;
        foreach (unknown[port]) count += unknown[port];
        $display("unknown_outputs = %0d", count);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
