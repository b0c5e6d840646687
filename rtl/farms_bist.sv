// Self-test sequencer of the FARMS macro: port mux, March sequence, read compare and result shifter.
`timescale 1ns / 1ps

module farms_bist #(
    parameter int GAP = 20,     // idle cycles of each exchange gap, even
    parameter int GUARD = 16    // idle cycles between the initialising pass and the zero window
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        BIST_START,
    output logic        BIST_OUT,

    // macro pins
    input  logic        CEN,
    input  logic        WE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,

    // farms_core
    output logic        CORE_CEN,
    output logic        CORE_WE,
    output logic [3:0]  CORE_A,
    output logic [15:0] CORE_D,
    input  logic [15:0] Q,
    output logic        TEST,
    output logic        INTEG,
    output logic        SWAP,
    output logic        ZERO,
    output logic        FIRE,
    input  logic        FLAG
);

    // SEQUENCE EDGES
    localparam int STARTUP = 16;
    localparam int INIT_FIRST = STARTUP + 1;
    localparam int INIT_LAST = STARTUP + 32;
    localparam int ZERO_RISE = INIT_LAST + 1;
    localparam int WINDOW = 64 + 2 * GAP;
    localparam int ZERO_WINDOW = ZERO_RISE + GUARD;
    localparam int MEASURE_WINDOW = ZERO_WINDOW + WINDOW;
    localparam int STOP = MEASURE_WINDOW + WINDOW;      // INTEG falls, FIRE in this cycle
    localparam int CAPTURE = STOP + 1;                  // FLAG captured, TEST falls
    localparam int LAST = STOP + 4;                     // last bit of BIST_OUT
    localparam int SWAP_RISE = 6 + GAP;
    localparam int SWAP_FALL = 38 + 2 * GAP;
    localparam int GROUP_1 = 1;
    localparam int GROUP_2 = 17 + GAP;
    localparam int GROUP_3 = 49 + 2 * GAP;
    localparam int WIDTH = $clog2(LAST + 2);

    if (GAP < 2 || GAP % 2 != 0) begin : gap_check
        $error("GAP must be even and at least 2");
    end
    if (GUARD < 1) begin : guard_check
        $error("GUARD must be at least 1");
    end

    // RESET AND START SYNCHRONISERS
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] start_sync;
    logic       start_last;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            start_sync <= 2'b00;
            start_last <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], BIST_START};
            start_last <= start_sync[1];
        end

    // CYCLE COUNTER
    logic             running;
    logic [WIDTH-1:0] cycle;
    logic [WIDTH-1:0] next_cycle;
    logic             next_running;

    wire start = start_sync[1] & ~start_last & ~running;

    always_comb begin
        next_running = running;
        next_cycle = cycle;
        if (start) begin
            next_running = 1'b1;
            next_cycle = '0;
        end else if (running) begin
            next_cycle = cycle + 1'b1;
            if (cycle == WIDTH'(LAST)) begin
                next_running = 1'b0;
                next_cycle = '0;
            end
        end
    end

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            running <= 1'b0;
            cycle <= '0;
        end else begin
            running <= next_running;
            cycle <= next_cycle;
        end

    // SENSOR CONTROLS
    function automatic logic in_range(input int value, input int first, input int last);
        return value >= first && value <= last;
    endfunction

    int upcoming;
    assign upcoming = int'(next_cycle);

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            TEST <= 1'b0;
            INTEG <= 1'b0;
            SWAP <= 1'b0;
            ZERO <= 1'b0;
        end else begin
            TEST <= next_running && upcoming < CAPTURE;
            INTEG <= next_running && in_range(upcoming, ZERO_WINDOW, STOP - 1);
            ZERO <= next_running && in_range(upcoming, ZERO_RISE, MEASURE_WINDOW - 1);
            SWAP <= next_running && (in_range(upcoming, ZERO_WINDOW + SWAP_RISE, ZERO_WINDOW + SWAP_FALL - 1)
                                  || in_range(upcoming, MEASURE_WINDOW + SWAP_RISE, MEASURE_WINDOW + SWAP_FALL - 1));
        end

    // FIRE rises at the falling edge of the STOP cycle and falls at the next rising edge, so the
    // comparator gets the second half of that cycle to decide before FLAG is captured.
    logic fire_cycle;
    logic fire_late;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) fire_cycle <= 1'b0;
        else          fire_cycle <= next_running && upcoming == STOP;

    always_ff @(negedge CLK or negedge reset_n)
        if (!reset_n) fire_late <= 1'b0;
        else          fire_late <= fire_cycle;

    assign FIRE = fire_cycle & fire_late;

    // MARCH ACCESSES
    // The access that the core captures at edge n is decoded at edge n - 2 into the planned_*
    // registers, then driven from the falling edge of cycle n - 1 to the falling edge of cycle n.
    // The core's input registers sit behind its own clock buffer, so a change just after the rising
    // edge could break their hold time, and the half-cycle path carries no logic.
    localparam logic [WIDTH-1:0] INIT_BASE = WIDTH'(INIT_FIRST);
    localparam logic [WIDTH-1:0] BASE_1 = WIDTH'(MEASURE_WINDOW + GROUP_1);
    localparam logic [WIDTH-1:0] BASE_2 = WIDTH'(MEASURE_WINDOW + GROUP_2 - 16);
    localparam logic [WIDTH-1:0] BASE_3 = WIDTH'(MEASURE_WINDOW + GROUP_3 - 48);

    logic             access;
    logic             write;
    logic [3:0]       word;
    logic             one;
    logic [WIDTH-1:0] access_edge;
    logic [WIDTH-1:0] offset;

    always @* begin
        access_edge = next_cycle + 1'b1;
        access = 1'b0;
        write = 1'b0;
        offset = '0;
        if (in_range(int'(access_edge), INIT_FIRST, INIT_LAST)) begin
            offset = access_edge - INIT_BASE;
            access = 1'b1;
            write = 1'b1;
        end else if (in_range(int'(access_edge), MEASURE_WINDOW + GROUP_1, MEASURE_WINDOW + GROUP_1 + 15)) begin
            offset = access_edge - BASE_1;
            access = 1'b1;
        end else if (in_range(int'(access_edge), MEASURE_WINDOW + GROUP_2, MEASURE_WINDOW + GROUP_2 + 31)) begin
            offset = access_edge - BASE_2;
            access = 1'b1;
        end else if (in_range(int'(access_edge), MEASURE_WINDOW + GROUP_3, MEASURE_WINDOW + GROUP_3 + 15)) begin
            offset = access_edge - BASE_3;
            access = 1'b1;
        end
        if (write) begin
            word = ~offset[4:1];                         // descending, w0 then w1
            one = offset[0];
        end else begin
            word = offset[5:2];                          // ascending w0, r0, w1, r1
            write = ~offset[0];
            one = offset[1];
        end
        access = access & next_running;
    end

    logic        planned_cen;
    logic        planned_we;
    logic [3:0]  planned_a;
    logic        planned_one;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            planned_cen <= 1'b0;
            planned_we <= 1'b0;
            planned_a <= 4'd0;
            planned_one <= 1'b0;
        end else begin
            planned_cen <= access;
            planned_we <= access & write;
            planned_a <= word;
            planned_one <= one;
        end

    logic        bist_cen;
    logic        bist_we;
    logic [3:0]  bist_a;
    logic [15:0] bist_d;

    always_ff @(negedge CLK or negedge reset_n)
        if (!reset_n) begin
            bist_cen <= 1'b0;
            bist_we <= 1'b0;
            bist_a <= 4'd0;
            bist_d <= 16'd0;
        end else begin
            bist_cen <= planned_cen;
            bist_we <= planned_we;
            if (planned_cen) begin
                bist_a <= planned_a;
                bist_d <= {16{planned_one}};
            end
        end

    // PORT MUX
    assign CORE_CEN = running ? bist_cen : CEN;
    assign CORE_WE = running ? bist_we : WE;
    assign CORE_A = running ? bist_a : ADDR;
    assign CORE_D = running ? bist_d : DIN;

    // READ COMPARE
    // Q of a read at edge n is sampled at edge n + 1, a whole cycle after the access starts, and the
    // core holds it until its next read.
    logic read_pending;
    logic read_one;
    logic pass;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            read_pending <= 1'b0;
            read_one <= 1'b0;
            pass <= 1'b0;
        end else begin
            read_pending <= running & bist_cen & ~bist_we;
            read_one <= bist_d[0];
            if (start)
                pass <= 1'b1;
            else if (read_pending)
                pass <= pass & ~|(Q ^ {16{read_one}});
        end

    // FLAG CAPTURE AND RESULT
    // FLAG comes from the comparator's SR latch, which holds from its decision in the FIRE half cycle
    // until TEST falls after the capture edge and presets it, so one register samples it without a
    // synchroniser. TEST's own clock-to-output delay covers that register's hold time.
    logic flag;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            flag <= 1'b0;
            BIST_OUT <= 1'b0;
        end else begin
            if (next_running && upcoming == CAPTURE)
                flag <= FLAG;
            BIST_OUT <= next_running && (upcoming == STOP + 2 || (upcoming == STOP + 3 && pass)
                                      || (upcoming == STOP + 4 && flag));
        end

endmodule
