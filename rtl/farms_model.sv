// Real-number model of farms_core: array access, rail charge of the measured columns, and the sensor.
`timescale 1ns / 1ps

module farms_model #(
    // access, from the model bench's block runs at ss_cold (schematic)
    parameter real VDD_V = 1.62,
    parameter real CLOCK_WLEN_NS = 1.05,    // clock buffer, registers, delay chain and enable gate
    parameter real WLEN_WL_NS = 0.20,       // row gate and wordline driver into its row
    parameter real CLOCK_SAE_NS = 1.46,     // clock to SAE, from the delay chain
    parameter real GATE_NS = 0.14,          // added to bit 0's sense by the monitored column's gate
    parameter real READ_UA = 97.0,          // cell read current, wordline and bitline at VDD
    parameter real BITLINE_FF = 22.5,       // bitline with its cells, wire, precharge and amplifier
    parameter real SENSE_ONE_NS = 0.55,     // SAE to Q rising for a read of 1, bitline down at SAE
    parameter real SENSE_ZERO_NS = 0.54,    // SAE to Q falling for a read of 0, bitline down at SAE
    parameter real SENSE_TAU_NS = 0.04,     // sense delay added for each e-fold of less split
    parameter real Q_HOLD_NS = 0.3,         // old Q held after the edge of the next read

    // write charge
    parameter real FLIP_FC = 4.53,          // charge per flip, 145 fC over 32 window flips at tt
    parameter real FALL_PER_100MV = 0.1037, // fall of the flip charge per 100 mV of pull-up shift (tt)
    parameter real SHIFT_MV = 0.0,          // pull-up shift of the monitored column

    // chains
    parameter real GAIN_A = 0.75,           // copy gain of each chain
    parameter real GAIN_B = 0.75,
    parameter real REFILL_NS = 20.0,        // refill time constant of both chains
    parameter real SETPOINT_A_MV = 0.0,     // set-point of each chain node against the nominal one
    parameter real SETPOINT_B_MV = 0.0,
    parameter real RAIL_FF = 200.0,         // own capacitance of each rail, which an exchange moves
    parameter real MAIN_RESIDUE_NA = 0.0,   // main output current left after its memory
    parameter real TRIP_RESIDUE_NA = 0.0,   // trip output current left after its sink

    // integrators and comparator
    parameter real TRIP = 0.062,            // trip units against main units
    parameter real COMMON_MODE = 0.6,       // share k of the replica role taken from both integrators
    parameter real INTEGRATOR_FF = 110.0,   // g Q (1 - k) over a 0.33 V end voltage, ss_cold charge
    parameter real OFFSET_MV = 0.0          // comparator offset, referred to the monitored input
) (
    input  logic        CLK,
    input  logic        CEN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic        TEST,
    input  logic        INTEG,
    input  logic        SWAP,
    input  logic        ZERO,
    input  logic        FIRE,
    output logic        FLAG
);

    // ARRAY
    logic [15:0] memory [16];
    logic        replica [16];          // replica column, written with D[0]
    logic [15:0] word_read;
    logic [15:0] stuck_mask [16];       // read faults: these bits of a word read as stuck_value
    logic [15:0] stuck_value [16];

    initial clear_faults();

    task automatic stuck_bit(input int address, input int bit_index, input logic value);
        stuck_mask[address][bit_index] = 1'b1;
        stuck_value[address][bit_index] = value;
    endtask

    task automatic clear_faults();
        for (int w = 0; w < 16; w++) begin
            stuck_mask[w] = '0;
            stuck_value[w] = '0;
        end
    endtask

    // SENSOR STATE
    // Charges are in fC, currents in nA (fC per us) and times in ns. Index 0 is chain A, 1 chain B.
    real owed [2];                      // charge each chain still owes its node
    real monitored_fc;                  // monitored integrator
    real replica_fc;                    // replica integrator
    real last_ns;
    logic integrating;

    function automatic real gain(input int chain);
        return chain == 0 ? GAIN_A : GAIN_B;
    endfunction

    function automatic real setpoint(input int chain);
        return chain == 0 ? SETPOINT_A_MV : SETPOINT_B_MV;
    endfunction

    // chain feeding the monitored rail
    function automatic int monitored_chain();
        return SWAP ? 1 : 0;
    endfunction

    // Role outputs go to the integrators, exchanged while ZERO is high.
    task automatic deliver(input real monitored_role, input real replica_role);
        real common;
        common = COMMON_MODE * replica_role;
        if (integrating && ZERO) begin
            monitored_fc += replica_role - common;
            replica_fc += monitored_role - common;
        end else if (integrating) begin
            monitored_fc += monitored_role - common;
            replica_fc += replica_role - common;
        end
    endtask

    // Refill and standing currents up to now, with the roles that held since the last event.
    task automatic advance();
        real now_ns, span_ns, refill [2], monitored_role, replica_role;
        int m, r;
        now_ns = $realtime;
        span_ns = now_ns - last_ns;
        last_ns = now_ns;
        for (int chain = 0; chain < 2; chain++) begin
            refill[chain] = owed[chain] * (1.0 - $exp(-span_ns / REFILL_NS));
            owed[chain] -= refill[chain];
        end
        m = monitored_chain();
        r = 1 - m;
        monitored_role = (1.0 + TRIP) * gain(m) * refill[m] + (MAIN_RESIDUE_NA + TRIP_RESIDUE_NA) * span_ns * 1e-3;
        replica_role = gain(r) * refill[r] + MAIN_RESIDUE_NA * span_ns * 1e-3;
        deliver(monitored_role, replica_role);
    endtask

    // ACCESS
    real flip_monitored_fc;
    assign flip_monitored_fc = FLIP_FC * (1.0 - FALL_PER_100MV * SHIFT_MV / 100.0);

    // The bitline falls at the cell current over its capacitance (uA over fF is V/ns) from the
    // wordline's half-supply point until SAE, and the amplifiers slow by SENSE_TAU_NS for each
    // e-fold that this split falls short of the full supply. Bit 0 senses behind the monitored
    // column's gate, GATE_NS later.
    localparam real WORDLINE_NS = CLOCK_WLEN_NS + WLEN_WL_NS;
    localparam real SLEW_V_PER_NS = READ_UA / BITLINE_FF;
    localparam real SPLIT_V = SLEW_V_PER_NS * (CLOCK_SAE_NS - WORDLINE_NS) > VDD_V ? VDD_V
                              : SLEW_V_PER_NS * (CLOCK_SAE_NS - WORDLINE_NS);

    // clock to Q of one bit, or a negative time for a read that is lost
    function automatic real access_ns(input int bit_index, input logic value);
        if (SPLIT_V <= 0.0)
            return -1.0;
        return CLOCK_SAE_NS + (bit_index == 0 ? GATE_NS : 0.0) + (value ? SENSE_ONE_NS : SENSE_ZERO_NS)
               + SENSE_TAU_NS * $ln(VDD_V / SPLIT_V);
    endfunction

    always @(posedge CLK) begin
        advance();
        if (CEN && WE) begin
            if (TEST) begin
                if (memory[A][0] !== D[0]) owed[monitored_chain()] += flip_monitored_fc;
                if (replica[A] !== D[0]) owed[1 - monitored_chain()] += FLIP_FC;
                replica[A] = D[0];
            end
            memory[A] = D;
        end else if (CEN && !WE) begin
            word_read = memory[A] & ~stuck_mask[A] | stuck_value[A] & stuck_mask[A];
            Q <= #(Q_HOLD_NS) 'x;
            for (int b = 0; b < 16; b++)
                if (access_ns(b, word_read[b]) > 0.0)
                    Q[b] <= #(access_ns(b, word_read[b])) word_read[b];
        end
    end

    // EXCHANGE OF THE CHAINS
    // The rails' own capacitance moves to the set-point of the chain that takes it. That chain
    // supplies the step through its copies, and the chain that leaves gets the step back.
    always @(SWAP) begin
        int m;
        real step_fc;
        advance();
        m = monitored_chain();
        step_fc = RAIL_FF * (setpoint(m) - setpoint(1 - m)) * 1e-3;
        deliver((1.0 + TRIP) * gain(m) * step_fc, -gain(1 - m) * step_fc);
    end

    always @(ZERO) advance();

    // INTEGRATORS
    // Reset from TEST rise to INTEG rise, then integrating, then held by the steering pair.
    always @(TEST or INTEG) begin
        advance();
        integrating = TEST && INTEG;
    end

    always @(posedge TEST) begin
        monitored_fc = 0.0;
        replica_fc = 0.0;
        owed[0] = 0.0;
        owed[1] = 0.0;
        for (int w = 0; w < 16; w++) replica[w] = 1'b0;
    end

    real monitored_v, replica_v;
    assign monitored_v = monitored_fc / INTEGRATOR_FF;
    assign replica_v = replica_fc / INTEGRATOR_FF;

    // COMPARATOR
    // FLAG is preset while TEST is low, so a comparator that never decides reads as aged.
    always @(TEST or posedge FIRE) begin
        if (!TEST)
            FLAG = 1'b1;
        else if (FIRE) begin
            advance();
            FLAG = monitored_v + OFFSET_MV * 1e-3 < replica_v;
        end
    end

    initial begin
        last_ns = 0.0;
        integrating = 1'b0;
        monitored_fc = 0.0;
        replica_fc = 0.0;
        owed[0] = 0.0;
        owed[1] = 0.0;
    end

endmodule
