`timescale 1ns / 1ps

module farms_bist_tb;

    parameter int GAP = 20;
    parameter int GUARD = 16;
    parameter real AGED_MV = 100.0;

    // EXPECTED SEQUENCE
    localparam int WINDOW = 64 + 2 * GAP;
    localparam int ZERO_START = 65 - 16 + GUARD;            // INTEG rises
    localparam int MEASURE_START = ZERO_START + WINDOW;     // ZERO falls
    localparam int FIRE_CYCLE = MEASURE_START + WINDOW;     // INTEG falls
    localparam int LENGTH = 182 + GUARD + 4 * GAP;
    localparam real HALF = 5.0;

    logic        CLK = 0;
    logic        RST_N = 0;
    logic        BIST_START = 0;
    logic        CEN = 0, WE = 0;
    logic [3:0]  ADDR = 0;
    logic [15:0] DIN = 0;

    // FRESH AND AGED MACROS
    logic        fresh_out, aged_out;
    logic        fresh_cen, fresh_we, aged_cen, aged_we;
    logic [3:0]  fresh_a, aged_a;
    logic [15:0] fresh_d, aged_d, fresh_q, aged_q;
    logic [4:0]  fresh_control, aged_control;            // TEST, INTEG, SWAP, ZERO, FIRE
    logic        fresh_flag, aged_flag;

    farms_bist #(.GAP(GAP), .GUARD(GUARD)) fresh_bist (
        .CLK, .RST_N, .BIST_START, .BIST_OUT(fresh_out), .CEN, .WE, .ADDR, .DIN,
        .CORE_CEN(fresh_cen), .CORE_WE(fresh_we), .CORE_A(fresh_a), .CORE_D(fresh_d), .Q(fresh_q),
        .TEST(fresh_control[4]), .INTEG(fresh_control[3]), .SWAP(fresh_control[2]), .ZERO(fresh_control[1]),
        .FIRE(fresh_control[0]), .FLAG(fresh_flag));

    farms_model fresh_core (
        .CLK, .CEN(fresh_cen), .WE(fresh_we), .A(fresh_a), .D(fresh_d), .Q(fresh_q),
        .TEST(fresh_control[4]), .INTEG(fresh_control[3]), .SWAP(fresh_control[2]), .ZERO(fresh_control[1]),
        .FIRE(fresh_control[0]), .FLAG(fresh_flag));

    farms_bist #(.GAP(GAP), .GUARD(GUARD)) aged_bist (
        .CLK, .RST_N, .BIST_START, .BIST_OUT(aged_out), .CEN, .WE, .ADDR, .DIN,
        .CORE_CEN(aged_cen), .CORE_WE(aged_we), .CORE_A(aged_a), .CORE_D(aged_d), .Q(aged_q),
        .TEST(aged_control[4]), .INTEG(aged_control[3]), .SWAP(aged_control[2]), .ZERO(aged_control[1]),
        .FIRE(aged_control[0]), .FLAG(aged_flag));

    farms_model #(.SHIFT_MV(AGED_MV)) aged_core (
        .CLK, .CEN(aged_cen), .WE(aged_we), .A(aged_a), .D(aged_d), .Q(aged_q),
        .TEST(aged_control[4]), .INTEG(aged_control[3]), .SWAP(aged_control[2]), .ZERO(aged_control[1]),
        .FIRE(aged_control[0]), .FLAG(aged_flag));

    // FAILURE COUNT
    int failures = 0;
    int checks = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL %0t ns: %s", $time, message);
    endtask

    task automatic expect_equal(input string what, input logic [31:0] seen, input logic [31:0] wanted);
        checks++;
        if (seen !== wanted) fail($sformatf("%s is %h, expected %h", what, seen, wanted));
    endtask

    // CLOCK
    // hold_low and hold_high stop the clock in either phase.
    logic hold_low = 0, hold_high = 0;

    initial forever begin
        #(HALF);
        if (CLK) wait (!hold_high);
        else     wait (!hold_low);
        CLK = ~CLK;
    end

    // MISSION PINS
    // The pins carry a changing pattern throughout, so a pin that leaks through the mux during the
    // test shows as a wrong access.
    logic [23:0] pattern = 24'h5a3c96;

    always @(negedge CLK) begin
        pattern = {pattern[22:0], pattern[23] ^ pattern[22] ^ pattern[21] ^ pattern[16]};
        {CEN, WE, ADDR} = pattern[5:0];
        DIN = pattern[23:8];
    end

    // REFERENCE
    function automatic bit in_span(input int value, input int first, input int last);
        return value >= first && value <= last;
    endfunction

    function automatic logic [4:0] controls_at(input int n);
        logic [4:0] value;
        value[4] = in_span(n, 0, FIRE_CYCLE);
        value[3] = in_span(n, ZERO_START, FIRE_CYCLE - 1);
        value[2] = in_span(n, ZERO_START + 6 + GAP, ZERO_START + 37 + 2 * GAP)
                || in_span(n, MEASURE_START + 6 + GAP, MEASURE_START + 37 + 2 * GAP);
        value[1] = in_span(n, 49, MEASURE_START - 1);
        value[0] = 1'b0;
        return value;
    endfunction

    // enable, write, word and data of the access that the core captures at edge n
    typedef struct packed { logic enable; logic write; logic [3:0] word; logic [15:0] data; } access_t;

    function automatic access_t access_at(input int n);
        access_t access;
        int group_start [3];
        int group_words [3];
        int first_word;
        access = '0;
        if (in_span(n, 17, 48)) begin
            access.enable = 1;
            access.write = 1;
            access.word = 15 - (n - 17) / 2;
            access.data = (n - 17) % 2 ? 16'hffff : 16'h0000;
        end
        group_start[0] = MEASURE_START + 1;
        group_start[1] = MEASURE_START + 17 + GAP;
        group_start[2] = MEASURE_START + 49 + 2 * GAP;
        group_words[0] = 4;
        group_words[1] = 8;
        group_words[2] = 4;
        first_word = 0;
        for (int group = 0; group < 3; group++) begin
            if (in_span(n, group_start[group], group_start[group] + 4 * group_words[group] - 1)) begin
                access.enable = 1;
                access.word = first_word + (n - group_start[group]) / 4;
                case ((n - group_start[group]) % 4)
                    0: begin access.write = 1; access.data = 16'h0000; end
                    1: begin access.write = 0; access.data = 16'h0000; end
                    2: begin access.write = 1; access.data = 16'hffff; end
                    3: begin access.write = 0; access.data = 16'hffff; end
                endcase
            end
            first_word += group_words[group];
        end
        return access;
    endfunction

    // EDGE CHECKER
    // n counts rising edges from the one at which the test should start, and is -1 while idle.
    int edges = 0;
    int n = -1;
    int start_edge = -1;
    bit expect_pass = 1, expect_fresh_flag = 0;
    logic [2:0] fresh_result, aged_result;
    logic fresh_flag_at_capture, aged_flag_at_capture;

    // Edge index + 1 captures what cycle index drove, and the pins own the core outside a test.
    task automatic check_access(input int index);
        access_t access;
        if (index < 0) begin
            expect_equal("ports through the mux", {fresh_cen, fresh_we, fresh_a, fresh_d}, {CEN, WE, ADDR, DIN});
            expect_equal("aged ports through the mux", {aged_cen, aged_we, aged_a, aged_d}, {CEN, WE, ADDR, DIN});
        end else begin
            access = access_at(index + 1);
            expect_equal($sformatf("CEN at edge %0d", index + 1), fresh_cen, access.enable);
            if (access.enable) begin
                expect_equal($sformatf("WE at edge %0d", index + 1), fresh_we, access.write);
                expect_equal($sformatf("address at edge %0d", index + 1), fresh_a, access.word);
                if (access.write) expect_equal($sformatf("data at edge %0d", index + 1), fresh_d, access.data);
            end
            expect_equal($sformatf("aged ports at edge %0d", index + 1), {aged_cen, aged_we, aged_a, aged_d},
                         {fresh_cen, fresh_we, fresh_a, fresh_d});
        end
    endtask

    // BIST_OUT after edge index: start bit, pass and flag, low otherwise
    function automatic logic serial_bit(input int index, input logic pass, input logic flag);
        if (index == FIRE_CYCLE + 2) return 1'b1;
        if (index == FIRE_CYCLE + 3) return pass;
        if (index == FIRE_CYCLE + 4) return flag;
        return 1'b0;
    endfunction

    task automatic check_controls(input int index);
        logic [4:0] wanted;
        wanted = index < 0 ? 5'b0 : controls_at(index);
        expect_equal($sformatf("controls after edge %0d", index), fresh_control, wanted);
        expect_equal($sformatf("aged controls after edge %0d", index), aged_control, wanted);
        expect_equal($sformatf("BIST_OUT after edge %0d", index), fresh_out,
                     serial_bit(index, expect_pass, expect_fresh_flag));
        expect_equal($sformatf("aged BIST_OUT after edge %0d", index), aged_out, serial_bit(index, 1, 1));
        if (index >= FIRE_CYCLE + 2 && index <= FIRE_CYCLE + 4) begin
            fresh_result[FIRE_CYCLE + 4 - index] = fresh_out;
            aged_result[FIRE_CYCLE + 4 - index] = aged_out;
        end
        if (index == FIRE_CYCLE + 4) begin
            expect_equal("flag bit against the fresh model's FLAG", fresh_out, fresh_flag_at_capture);
            expect_equal("flag bit against the aged model's FLAG", aged_out, aged_flag_at_capture);
        end
    endtask

    always @(posedge CLK) begin
        int previous;
        previous = n;
        edges++;
        if (n >= 0) n++;
        if (n >= LENGTH) n = -1;
        if (edges == start_edge) n = 0;
        if (n == FIRE_CYCLE + 1) begin
            fresh_flag_at_capture = fresh_flag;
            aged_flag_at_capture = aged_flag;
        end
        if (RST_N) check_access(previous);
        #1;
        if (RST_N) check_controls(n);
    end

    always @(negedge CLK) begin
        #1;
        if (RST_N) expect_equal($sformatf("FIRE in the second half of cycle %0d", n), fresh_control[0], n == FIRE_CYCLE);
        if (RST_N) expect_equal($sformatf("aged FIRE in cycle %0d", n), aged_control[0], n == FIRE_CYCLE);
    end

    // STIMULUS
    task automatic wait_edge(input int index);
        do @(posedge CLK); while (n != index);
    endtask

    task automatic request_start();
        @(negedge CLK);
        BIST_START = 1;
        if (n < 0 && start_edge < edges) start_edge = edges + 3;
    endtask

    // one test from its start request to the end of BIST_OUT, with the given handling of BIST_START
    task automatic run_test(input string name, input string start_mode, input bit pass, input bit flag);
        int failures_before;
        expect_pass = pass;
        expect_fresh_flag = flag;
        fresh_result = 'x;
        aged_result = 'x;
        failures_before = failures;
        request_start();
        if (start_mode == "pulse") begin
            @(negedge CLK) BIST_START = 0;
        end else if (start_mode == "again") begin
            repeat (2) @(negedge CLK);
            BIST_START = 0;
            wait_edge(100);
            @(negedge CLK) BIST_START = 1;
            wait_edge(FIRE_CYCLE - 3);
            @(negedge CLK) BIST_START = 0;
            @(negedge CLK) BIST_START = 1;
            @(negedge CLK) BIST_START = 0;
        end else if (start_mode == "stop") begin
            repeat (4) @(negedge CLK);
            BIST_START = 0;
            wait_edge(120);
            @(negedge CLK) hold_low = 1;
            #400 hold_low = 0;
            wait_edge(MEASURE_START + 40);
            @(posedge CLK) hold_high = 1;
            #250 hold_high = 0;
        end
        wait_edge(LENGTH - 1);
        repeat (8) @(posedge CLK);
        if (start_mode != "held") BIST_START = 0;
        repeat (8) @(posedge CLK);
        expect_equal({name, ": fresh result"}, fresh_result, {1'b1, pass, flag});
        expect_equal({name, ": aged result"}, aged_result, {1'b1, 1'b1, 1'b1});
        if (start_mode == "held") begin
            // a start held high must not start a second test
            repeat (LENGTH) @(posedge CLK);
            expect_equal({name, ": no test while BIST_START stays high"}, fresh_control, 5'b0);
            @(negedge CLK) BIST_START = 0;
            repeat (4) @(posedge CLK);
        end
        $display("%s: fresh %b aged %b, %0d failures", name, fresh_result, aged_result, failures - failures_before);
    endtask

    // RESET IN THE MIDDLE OF A TEST
    task automatic reset_mid_test();
        int failures_before;
        failures_before = failures;
        request_start();
        @(negedge CLK) BIST_START = 0;
        wait_edge(150);
        #3 RST_N = 0;
        #0.5;
        expect_equal("controls at once after RST_N", {fresh_control, fresh_out}, 6'b0);
        expect_equal("ports follow the pins in reset", {fresh_cen, fresh_we, fresh_a, fresh_d}, {CEN, WE, ADDR, DIN});
        n = -1;
        start_edge = -1;
        repeat (3) @(posedge CLK);
        @(negedge CLK) RST_N = 1;
        repeat (4) @(posedge CLK);
        $display("reset mid-test: %0d failures", failures - failures_before);
    endtask

    initial begin
        repeat (3) @(posedge CLK);
        @(negedge CLK) RST_N = 1;
        repeat (3) @(posedge CLK);

        run_test("first", "pulse", 1, 0);
        run_test("second", "pulse", 1, 0);
        run_test("held start", "held", 1, 0);
        run_test("start again mid-test", "again", 1, 0);
        run_test("clock stopped", "stop", 1, 0);

        // a bit stuck at the value that one read expects and against the other, on every bit
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            fresh_core.stuck_bit(bit_index, bit_index, bit_index % 2);
            run_test($sformatf("bit %0d of word %0d stuck at %0d", bit_index, bit_index, bit_index % 2), "pulse", 0, 0);
            fresh_core.clear_faults();
            fresh_core.stuck_bit(15 - bit_index, bit_index, 1 - bit_index % 2);
            run_test($sformatf("bit %0d of word %0d stuck at %0d", bit_index, 15 - bit_index, 1 - bit_index % 2), "pulse", 0, 0);
            fresh_core.clear_faults();
        end

        reset_mid_test();
        run_test("after reset", "pulse", 1, 0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a sequence that hangs ends the run with a failure
    initial begin
        #(2000.0 * 1000.0);
        fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
