// Plays a cycle plan at the model's pins and prints every change of Q, for the model bench.
`timescale 1ns / 1ps

// The access parameters come from a file that farms/model_bench.py writes for each corner.
`include "access_parameters.svh"

module farms_model_access_tb;

    parameter real FIRST_EDGE_NS = 20.0;
    parameter real PERIOD_NS = 10.0;

    logic        CLK = 0;
    logic        CEN = 0, WE = 0;
    logic [3:0]  A = 0;
    logic [15:0] D = 0;
    logic [15:0] Q;
    logic        FLAG;

    farms_model #(`FARMS_ACCESS_PARAMETERS) core (
        .CLK, .CEN, .WE, .A, .D, .Q, .TEST(1'b0), .INTEG(1'b0), .SWAP(1'b0), .ZERO(1'b0), .FIRE(1'b0), .FLAG);

    // OUTPUT EVENTS
    logic [15:0] previous = 'x;

    always @(Q) begin
        for (int b = 0; b < 16; b++)
            if (Q[b] !== previous[b]) $display("q %0d %.4f %b", b, $realtime, Q[b]);
        previous = Q;
    end

    // PLAN
    // One cycle a line: enable, write, word and data in hex. Inputs change at the falling
    // edge before their cycle, as the benches' sources do.
    string plan_path;
    int plan_file, count, cycles;
    logic ended = 0;
    logic enable, write;
    logic [3:0] word;
    logic [15:0] data;

    initial begin
        if (!$value$plusargs("plan=%s", plan_path)) begin
            $display("error: no +plan=FILE");
            $finish;
        end
        plan_file = $fopen(plan_path, "r");
        if (plan_file == 0) begin
            $display("error: cannot open %s", plan_path);
            $finish;
        end
        cycles = 0;
        #(FIRST_EDGE_NS - PERIOD_NS / 2);
        // Icarus 12 has no break, so a flag ends the loop.
        while (!ended && !$feof(plan_file)) begin
            count = $fscanf(plan_file, "%h %h %h %h\n", enable, write, word, data);
            if (count != 4) begin
                if (!$feof(plan_file)) $display("error: unreadable plan line %0d", cycles + 1);
                ended = 1;
            end else begin
                CEN = enable;
                WE = write;
                A = word;
                D = data;
                #(PERIOD_NS / 2) CLK = 1;
                #(PERIOD_NS / 2) CLK = 0;
                cycles++;
            end
        end
        $fclose(plan_file);
        #(PERIOD_NS / 2);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule
