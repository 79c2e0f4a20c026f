// cuatracksram real-number model
`timescale 1ps/1fs

module sram16x16 #(
    // Characterised figures, overridden at run time by plusargs of the same name
    parameter real I_CELL = 5.377461e-5,       // bitcell read current at its row ground (A)
    parameter real C_BL = 2.605357e-14,        // main bitline with its column periphery (F)
    parameter real C_RBL = 2.470842e-14,       // replica bitline, the strap left out (F)
    parameter real RBL_DROP = 0.01515068,      // RBL below VDD when the wordline rises (V)
    parameter real TRIP_RATIO = 0.5064934,     // detector trip over VDD
    parameter real T_WL = 8.327122e-10,        // CLK to the wordline at half supply (s)
    parameter real T_DET = 1.50543e-10,        // replica trip to SAE on a step (s)
    parameter real DET_VOLTS = 0.1483279,      // trip-to-SAE delay added per unit of 1/(RBL fall rate) (V)
    parameter real T_OUT = 4.999062e-10,       // SAE to Q (s)
    parameter real T_WRITE = 2.009709e-12,     // replica trip to the end of the write (s)
    parameter real T_READY = 2.231592e-9,      // replica trip to the next accepted edge (s)
    parameter real T_HOLD = 0.0,               // hold time after the clock edge, none where not positive (s)
    parameter real SPLIT_MIN = 0.004,          // smallest split at SAE that the sense amplifier resolves (V)
    parameter real T_CELL_LAG = 5.225979e-11,  // cell discharge start behind the wordline at half supply (s)
    parameter real CELL_DROOP = 0.1673647,     // relative loss of cell current per volt of bitline fall (1/V)
    parameter real K00 = 3.995834,             // tracking strength of each KSEL code
    parameter real K01 = 2.001967,
    parameter real K10 = 7.999414,
    parameter real K11 = 8.00501,
    parameter real T_REP_LAG00 = 6.471177e-11, // replica discharge start behind the wordline at half supply,
    parameter real T_REP_LAG01 = 6.313899e-11, // one for each KSEL code (s)
    parameter real T_REP_LAG10 = 6.553955e-11,
    parameter real T_REP_LAG11 = 6.545949e-11,

    // Tracking cell current against its strap, 0 to 0.6 V in 50 mV steps (A)
    parameter string TRACK_TABLE = "-7.08339e-09,9.00288e-06,1.70929e-05,2.40857e-05,2.98934e-05,3.45337e-05,3.81256e-05,4.08571e-05,4.29359e-05,4.45467e-05,4.58322e-05,4.68924e-05,4.77960e-05",
    // Select current against its source on the strap, as above, for RBL at 0.4 to 1.4 V in
    // 200 mV steps; the strap steps fastest (A)
    parameter string SELECT_TABLE = "2.27684e-04,1.91121e-04,1.56270e-04,1.23462e-04,9.30239e-05,6.52403e-05,4.03331e-05,1.84804e-05,7.88629e-10,-1.42713e-05,-2.39772e-05,-3.00970e-05,-3.39569e-05,2.56592e-04,2.20187e-04,1.85486e-04,1.52864e-04,1.22716e-04,9.54355e-05,7.13824e-05,5.08376e-05,3.39581e-05,2.07350e-05,1.09650e-05,4.23804e-06,3.19913e-10,2.72952e-04,2.35840e-04,2.00296e-04,1.66688e-04,1.35417e-04,1.06896e-04,8.15179e-05,5.96129e-05,4.13977e-05,2.69317e-05,1.60885e-05,8.55250e-06,3.84208e-06,2.84527e-04,2.46782e-04,2.10512e-04,1.76085e-04,1.43910e-04,1.14414e-04,8.80137e-05,6.50715e-05,4.58413e-05,3.04203e-05,1.87142e-05,1.04275e-05,5.07536e-06,2.93744e-04,2.55499e-04,2.18664e-04,1.83607e-04,1.50738e-04,1.20494e-04,9.33069e-05,6.95593e-05,4.95335e-05,3.33583e-05,2.09693e-05,1.20883e-05,6.22347e-06,3.01541e-04,2.62891e-04,2.25601e-04,1.90035e-04,1.56604e-04,1.25748e-04,9.79086e-05,7.34861e-05,5.27867e-05,3.59683e-05,2.29940e-05,1.36018e-05,7.29240e-06",

    // Relative current change per volt and per volt squared of row-ground and substrate offset
    parameter real CELL_ROW_SLOPE = -2.683378,
    parameter real CELL_ROW_CURVE = 0.7393626,
    parameter real CELL_SUB_SLOPE = 0.3620008,
    parameter real CELL_SUB_CURVE = 0.1190313,
    parameter real TRACK_ROW_SLOPE = -2.682538,
    parameter real TRACK_ROW_CURVE = 0.7328538,
    parameter real TRACK_SUB_SLOPE = 0.362015,
    parameter real TRACK_SUB_CURVE = 0.1191743
) (
    input logic CLK,
    input logic EN,
    input logic WE,
    input logic [3:0] A,
    input logic [15:0] D,
    output logic [15:0] Q,
    input logic [1:0] KSEL,
    input real VDD,
    input real VSS,
    input real VSUB,
    input real VSSR0, input real VSSR1, input real VSSR2, input real VSSR3,
    input real VSSR4, input real VSSR5, input real VSSR6, input real VSSR7,
    input real VSSR8, input real VSSR9, input real VSSR10, input real VSSR11,
    input real VSSR12, input real VSSR13, input real VSSR14, input real VSSR15
);

    real i_cell = I_CELL, c_bl = C_BL, c_rbl = C_RBL, rbl_drop = RBL_DROP, trip_ratio = TRIP_RATIO;
    real t_wl = T_WL, t_det = T_DET, det_volts = DET_VOLTS, t_out = T_OUT, t_write = T_WRITE, t_ready = T_READY;
    real t_hold = T_HOLD;
    real split_min = SPLIT_MIN, t_cell_lag = T_CELL_LAG, cell_droop = CELL_DROOP;
    real k00 = K00, k01 = K01, k10 = K10, k11 = K11;
    real lag00 = T_REP_LAG00, lag01 = T_REP_LAG01, lag10 = T_REP_LAG10, lag11 = T_REP_LAG11;
    real cell_row_slope = CELL_ROW_SLOPE, cell_row_curve = CELL_ROW_CURVE;
    real cell_sub_slope = CELL_SUB_SLOPE, cell_sub_curve = CELL_SUB_CURVE;
    real track_row_slope = TRACK_ROW_SLOPE, track_row_curve = TRACK_ROW_CURVE;
    real track_sub_slope = TRACK_SUB_SLOPE, track_sub_curve = TRACK_SUB_CURVE;

    // Replica tables
    localparam integer STRAP_POINTS = 13, LINE_POINTS = 6;
    localparam real STRAP_STEP = 0.05, LINE_FIRST = 0.4, LINE_STEP = 0.2;
    real track_table [0:STRAP_POINTS - 1];
    real select_table [0:STRAP_POINTS * LINE_POINTS - 1];

    logic [15:0] memory [0:15];
    logic busy = 1'b0;

    // Inputs taken at the last accepted edge, and what moved before the latches closed
    logic [3:0] latched_address, address_moved;
    logic [15:0] latched_data, data_moved;
    logic latched_write, latched_enable, write_moved, enable_moved;
    logic could_read, could_write;
    real hold_end = 0.0;

    // State of the last access, kept for benches and debugging
    real strength;
    real cell_current, track_factor, strap_level, replica_rate;
    real replica_time, detector_time, split_trip, split_sense, access_time;

    // Read plusargs over the parameters
    initial begin
        string track_text, select_text;
        track_text = TRACK_TABLE;
        select_text = SELECT_TABLE;
        void'($value$plusargs("TRACK_TABLE=%s", track_text));
        void'($value$plusargs("SELECT_TABLE=%s", select_text));
        read_tables(track_text, select_text);
        void'($value$plusargs("RBL_DROP=%g", rbl_drop));
        void'($value$plusargs("DET_VOLTS=%g", det_volts));
        void'($value$plusargs("T_REP_LAG00=%g", lag00));
        void'($value$plusargs("T_REP_LAG01=%g", lag01));
        void'($value$plusargs("T_REP_LAG10=%g", lag10));
        void'($value$plusargs("T_REP_LAG11=%g", lag11));
        void'($value$plusargs("K00=%g", k00));
        void'($value$plusargs("K01=%g", k01));
        void'($value$plusargs("K10=%g", k10));
        void'($value$plusargs("K11=%g", k11));
        void'($value$plusargs("I_CELL=%g", i_cell));
        void'($value$plusargs("C_BL=%g", c_bl));
        void'($value$plusargs("C_RBL=%g", c_rbl));
        void'($value$plusargs("TRIP_RATIO=%g", trip_ratio));
        void'($value$plusargs("T_WL=%g", t_wl));
        void'($value$plusargs("T_DET=%g", t_det));
        void'($value$plusargs("T_OUT=%g", t_out));
        void'($value$plusargs("T_WRITE=%g", t_write));
        void'($value$plusargs("T_READY=%g", t_ready));
        void'($value$plusargs("T_HOLD=%g", t_hold));
        void'($value$plusargs("SPLIT_MIN=%g", split_min));
        void'($value$plusargs("T_CELL_LAG=%g", t_cell_lag));
        void'($value$plusargs("CELL_DROOP=%g", cell_droop));
        void'($value$plusargs("CELL_ROW_SLOPE=%g", cell_row_slope));
        void'($value$plusargs("CELL_ROW_CURVE=%g", cell_row_curve));
        void'($value$plusargs("CELL_SUB_SLOPE=%g", cell_sub_slope));
        void'($value$plusargs("CELL_SUB_CURVE=%g", cell_sub_curve));
        void'($value$plusargs("TRACK_ROW_SLOPE=%g", track_row_slope));
        void'($value$plusargs("TRACK_ROW_CURVE=%g", track_row_curve));
        void'($value$plusargs("TRACK_SUB_SLOPE=%g", track_sub_slope));
        void'($value$plusargs("TRACK_SUB_CURVE=%g", track_sub_curve));

        // Close the latches before the wordline rises, where the access takes its address
        if (t_hold >= t_wl)
            $fatal(1, "T_HOLD (%g s) must end before the wordline rises at T_WL (%g s)", t_hold, t_wl);
    end

    function automatic real row_ground(input logic [3:0] row);
        case (row)
            4'd0: return VSSR0;   4'd1: return VSSR1;   4'd2: return VSSR2;   4'd3: return VSSR3;
            4'd4: return VSSR4;   4'd5: return VSSR5;   4'd6: return VSSR6;   4'd7: return VSSR7;
            4'd8: return VSSR8;   4'd9: return VSSR9;   4'd10: return VSSR10; 4'd11: return VSSR11;
            4'd12: return VSSR12; 4'd13: return VSSR13; 4'd14: return VSSR14; default: return VSSR15;
        endcase
    endfunction

    // Scale a current by its offset, never below 1 % of it
    function automatic real scaled(input real current, input real offset, input real slope, input real curve);
        real factor;
        factor = 1.0 + slope * offset + curve * offset * offset;
        return current * (factor > 0.01 ? factor : 0.01);
    endfunction

    // Split comma-separated numbers into a table, stopping on a count or value that is wrong
    task automatic split_table(input string text, input string name, input integer size, output real values []);
        integer start, index, count;
        string number;
        values = new[size];
        count = 0;
        start = 0;
        for (index = 0; index <= text.len(); index++)
            if (index == text.len() || text[index] == ",") begin
                number = text.substr(start, index - 1);
                if (count < size)
                    values[count] = number.atoreal();
                if (number.len() == 0 || (number.atoreal() == 0.0 && number[0] != "0" && number[0] != "-"))
                    $fatal(1, "%s: '%s' is not a number", name, number);
                count++;
                start = index + 1;
            end
        if (count != size)
            $fatal(1, "%s holds %0d values, not %0d", name, count, size);
    endtask

    task automatic read_tables(input string track_text, input string select_text);
        real values [];
        integer index;
        split_table(track_text, "TRACK_TABLE", STRAP_POINTS, values);
        for (index = 0; index < STRAP_POINTS; index++)
            track_table[index] = values[index];
        for (index = 1; index < STRAP_POINTS; index++)
            if (track_table[index] <= track_table[index - 1])
                $fatal(1, "TRACK_TABLE does not rise with the strap");
        split_table(select_text, "SELECT_TABLE", STRAP_POINTS * LINE_POINTS, values);
        for (index = 0; index < STRAP_POINTS * LINE_POINTS; index++)
            select_table[index] = values[index];
        if (select_table[STRAP_POINTS * (LINE_POINTS - 1)] <= select_table[STRAP_POINTS * (LINE_POINTS - 1) + 1])
            $fatal(1, "SELECT_TABLE does not fall as the strap rises");
    endtask

    // Linear interpolation position in a table, clamped to its ends
    function automatic real position(input real value, input real first, input real step, input integer points);
        real place;
        place = (value - first) / step;
        return place < 0.0 ? 0.0 : (place > points - 1 ? points - 1 : place);
    endfunction

    // One tracking cell's current with its strap at a voltage above the row ground
    function automatic real track_at(input real strap);
        real place;
        integer low;
        place = position(strap, 0.0, STRAP_STEP, STRAP_POINTS);
        low = place >= STRAP_POINTS - 1 ? STRAP_POINTS - 2 : $floor(place);
        return track_table[low] + (place - low) * (track_table[low + 1] - track_table[low]);
    endfunction

    // Select current from RBL into the strap, its gate on the wordline at VDD
    function automatic real select_at(input real strap, input real line);
        real across, along, low_line, high_line;
        integer column, row;
        across = position(strap, 0.0, STRAP_STEP, STRAP_POINTS);
        along = position(line, LINE_FIRST, LINE_STEP, LINE_POINTS);
        column = across >= STRAP_POINTS - 1 ? STRAP_POINTS - 2 : $floor(across);
        row = along >= LINE_POINTS - 1 ? LINE_POINTS - 2 : $floor(along);
        low_line = select_table[row * STRAP_POINTS + column]
                   + (across - column) * (select_table[row * STRAP_POINTS + column + 1] - select_table[row * STRAP_POINTS + column]);
        high_line = select_table[(row + 1) * STRAP_POINTS + column]
                    + (across - column) * (select_table[(row + 1) * STRAP_POINTS + column + 1]
                                           - select_table[(row + 1) * STRAP_POINTS + column]);
        return low_line + (along - row) * (high_line - low_line);
    endfunction

    // Strap level at which the enabled tracking cells sink what the select passes
    function automatic real strap_at(input real line, input real cells);
        real low, high, middle;
        integer step;
        low = 0.0;
        high = line < (STRAP_POINTS - 1) * STRAP_STEP ? line : (STRAP_POINTS - 1) * STRAP_STEP;
        for (step = 0; step < 40; step++) begin
            middle = 0.5 * (low + high);
            if (cells * track_at(middle) > select_at(middle, line))
                high = middle;
            else
                low = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // Replica current into the strap with RBL at a voltage, never below 1 nA
    function automatic real replica_current(input real line, input real cells);
        real current;
        current = select_at(strap_at(line, cells), line);
        return current > 1e-9 ? current : 1e-9;
    endfunction

    // Time for RBL to fall between two levels, by the midpoint rule in 50 steps
    function automatic real replica_fall(input real start, input real stop, input real cells);
        real total, step;
        integer index;
        total = 0.0;
        step = (start - stop) / 50;
        for (index = 0; index < 50; index++)
            total += c_rbl * step / replica_current(start - (index + 0.5) * step, cells);
        return total;
    endfunction

    function automatic real replica_lag(input logic [1:0] code);
        case (code)
            2'b00: return lag00;
            2'b01: return lag01;
            2'b10: return lag10;
            default: return lag11;
        endcase
    endfunction

    function automatic real decoded_strength(input logic [1:0] code);
        case (code)
            2'b00: return k00;
            2'b01: return k01;
            2'b10: return k10;
            2'b11: return k11;
            default: return 0.0;
        endcase
    endfunction

    // Bitline fall after a time of discharge, the cell current falling linearly with it
    function automatic real bitline_fall(input real current, input real duration);
        if (duration <= 0.0)
            return 0.0;
        if (cell_droop <= 0.0)
            return current * duration / c_bl;
        return (1.0 - $exp(-cell_droop * current * duration / c_bl)) / cell_droop;
    endfunction

    // Delay in the model's time unit, never negative
    function automatic real picoseconds(input real seconds);
        return seconds > 0.0 ? seconds * 1e12 : 0.0;
    endfunction

    // Bits that differ, an unknown bit differing from a known one
    function automatic logic [15:0] differing(input logic [15:0] present, input logic [15:0] taken);
        integer index;
        for (index = 0; index < 16; index++)
            differing[index] = present[index] !== taken[index];
    endfunction

    // Words that an address reaches when its free and unknown bits may take either value
    function automatic logic [15:0] reachable(input logic [3:0] word, input logic [3:0] free);
        integer row, index;
        logic [3:0] target;
        for (row = 0; row < 16; row++) begin
            target = row;
            reachable[row] = 1'b1;
            for (index = 0; index < 4; index++)
                if (!free[index] && !$isunknown(word[index]) && target[index] != word[index])
                    reachable[row] = 1'b0;
        end
    endfunction

    // Leave every word that the latched address could have reached unknown
    task automatic lose_words(input logic [3:0] word, input logic [3:0] free);
        logic [15:0] words;
        integer row;
        words = reachable(word, free);
        for (row = 0; row < 16; row++)
            if (words[row])
                memory[row] = 'x;
    endtask

    // Note inputs that move before the input latches close
    // A change in the same time step as the edge, after the access has taken its inputs, counts as
    // inside the window, as it does for a register clocked by the same edge with no delay.
    always @(A, D, WE, EN)
        if ($realtime < hold_end) begin
            address_moved = address_moved | differing({12'b0, A}, {12'b0, latched_address});
            data_moved = data_moved | differing(D, latched_data);
            write_moved = write_moved | (WE !== latched_write);
            enable_moved = enable_moved | (EN !== latched_enable);
            could_read = could_read | (WE !== 1'b1);
            could_write = could_write | (WE !== 1'b0);
        end

    // Run one access per accepted edge
    // The process is blocked for the whole access, so an edge that arrives while busy
    // is never seen, as the input latches of the macro stay closed.
    initial begin : access
        logic [3:0] address;
        logic [15:0] data;
        logic write, valid, unknown;
        integer index;
        real row_offset, substrate_offset, top, trip;

        forever begin
            @(posedge CLK);

            // Open the hold window
            latched_address = A;
            latched_data = D;
            latched_write = WE;
            latched_enable = EN;
            address_moved = '0;
            data_moved = '0;
            write_moved = 1'b0;
            enable_moved = 1'b0;
            could_read = WE !== 1'b1;
            could_write = WE !== 1'b0;
            hold_end = $realtime + picoseconds(t_hold);

            // Start an unknown access where EN rises inside the window of an idle edge
            // The enable latch still passes EN then, and the start gate sees it with CLK high.
            if (EN === 1'b0) begin
                #(picoseconds(t_hold));
                if (enable_moved) begin
                    if (could_read)
                        Q = 'x;
                    if (could_write)
                        lose_words(latched_address, address_moved);
                end
                continue;
            end
            busy = 1'b1;
            address = A;
            data = D;
            write = WE;
            valid = EN === 1'b1 && !$isunknown(A) && !$isunknown(WE);

            // Wordline rises, the row's offsets are taken here
            #(picoseconds(t_wl));
            row_offset = $isunknown(address) ? 0.0 : row_ground(address) - VSS;
            substrate_offset = VSUB - VSS;
            cell_current = scaled(scaled(i_cell, row_offset, cell_row_slope, cell_row_curve),
                                  substrate_offset, cell_sub_slope, cell_sub_curve);
            track_factor = scaled(scaled(1.0, row_offset, track_row_slope, track_row_curve),
                                  substrate_offset, track_sub_slope, track_sub_curve);
            strength = decoded_strength(KSEL);
            if (strength == 0.0) begin
                // An unknown KSEL leaves the replica untimed
                valid = 1'b0;
                strength = 4.0;
            end

            // Discharge RBL through the select into the k tracking cells, down to the detector's trip
            top = VDD - VSS - rbl_drop;
            trip = trip_ratio * (VDD - VSS);
            strap_level = strap_at(top, strength * track_factor);
            replica_time = replica_lag(KSEL) + replica_fall(top, trip, strength * track_factor);
            replica_rate = replica_current(trip, strength * track_factor) / c_rbl;
            detector_time = t_det + det_volts / replica_rate;

            // Discharge the bitlines from the cell's own start
            split_trip = bitline_fall(cell_current, replica_time - t_cell_lag);
            split_sense = bitline_fall(cell_current, replica_time - t_cell_lag + detector_time);

            // A, WE or EN moving inside the window leaves the access unknown
            unknown = address_moved != 4'b0 || write_moved || enable_moved;

            if (write === 1'b0) begin
                // Sense, latch and drive Q
                #(picoseconds(replica_time + detector_time + t_out));
                access_time = t_wl + replica_time + detector_time + t_out;
                if (!valid || unknown)
                    Q = 'x;
                else if (split_sense < split_min)
                    Q = 'x;
                else
                    Q = memory[address];
                if (unknown && could_write)
                    lose_words(address, address_moved);
                #(picoseconds(t_ready - detector_time - t_out));
            end else begin
                // T_WRITE counts from the replica's trip; a negative one ends the write before the trip
                #(picoseconds(replica_time + t_write));
                if (!valid || unknown || write !== 1'b1)
                    lose_words(address, address_moved);
                else begin
                    for (index = 0; index < 16; index++)
                        if (data_moved[index])
                            data[index] = 1'bx;
                    memory[address] = data;
                end
                if (could_read)
                    Q = 'x;
                #(picoseconds(t_ready - t_write));
            end
            busy = 1'b0;
        end
    end

endmodule


module cuatracksram #(
    parameter real I_CELL = 5.377461e-5,
    parameter real C_BL = 2.605357e-14,
    parameter real C_RBL = 2.470842e-14,
    parameter real RBL_DROP = 0.01515068,
    parameter real TRIP_RATIO = 0.5064934,
    parameter real T_WL = 8.327122e-10,
    parameter real T_DET = 1.50543e-10,
    parameter real DET_VOLTS = 0.1483279,
    parameter real T_OUT = 4.999062e-10,
    parameter real T_WRITE = 2.009709e-12,
    parameter real T_READY = 2.231592e-9,
    parameter real T_HOLD = 0.0,
    parameter real SPLIT_MIN = 0.004,
    parameter real T_CELL_LAG = 5.225979e-11,
    parameter real CELL_DROOP = 0.1673647,
    parameter real K00 = 3.995834,
    parameter real K01 = 2.001967,
    parameter real K10 = 7.999414,
    parameter real K11 = 8.00501
) (
    input logic CLK,
    input logic EN,
    input logic WE,
    input logic [3:0] A,
    input logic [15:0] D,
    output logic [15:0] Q,
    input logic [1:0] KSEL,
    input real VDD,
    input real VSS,
    input real VSUB
);

    // Join every row ground to VSS
    sram16x16 #(
        .I_CELL(I_CELL), .C_BL(C_BL), .C_RBL(C_RBL), .RBL_DROP(RBL_DROP), .TRIP_RATIO(TRIP_RATIO),
        .T_WL(T_WL), .T_DET(T_DET), .DET_VOLTS(DET_VOLTS), .T_OUT(T_OUT), .T_WRITE(T_WRITE), .T_READY(T_READY),
        .T_HOLD(T_HOLD), .SPLIT_MIN(SPLIT_MIN), .T_CELL_LAG(T_CELL_LAG), .CELL_DROOP(CELL_DROOP),
        .K00(K00), .K01(K01), .K10(K10), .K11(K11)
    ) core (
        .CLK(CLK), .EN(EN), .WE(WE), .A(A), .D(D), .Q(Q), .KSEL(KSEL),
        .VDD(VDD), .VSS(VSS), .VSUB(VSUB),
        .VSSR0(VSS), .VSSR1(VSS), .VSSR2(VSS), .VSSR3(VSS), .VSSR4(VSS), .VSSR5(VSS), .VSSR6(VSS),
        .VSSR7(VSS), .VSSR8(VSS), .VSSR9(VSS), .VSSR10(VSS), .VSSR11(VSS), .VSSR12(VSS),
        .VSSR13(VSS), .VSSR14(VSS), .VSSR15(VSS)
    );

endmodule
