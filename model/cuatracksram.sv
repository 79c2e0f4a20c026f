// cuatracksram real-number model
`timescale 1ps/1fs

module sram16x16 #(
    // Characterised figures, overridden at run time by plusargs of the same name
    parameter real I_CELL = 54e-6,         // bitcell read current at its row ground (A)
    parameter real I_TRACK = 54e-6,        // one tracking cell's current at its row ground (A)
    parameter real C_BL = 25e-15,          // main bitline with its column periphery (F)
    parameter real C_RBL = 30e-15,         // replica bitline with the accessed strap (F)
    parameter real TRIP_RATIO = 0.5,       // detector trip over VDD
    parameter real T_WL = 0.83e-9,         // CLK to the wordline at half supply (s)
    parameter real T_DET = 0.2e-9,         // replica trip to SAE (s)
    parameter real T_OUT = 0.7e-9,         // SAE to Q (s)
    parameter real T_WRITE = 0.4e-9,       // replica trip to the end of the write (s)
    parameter real T_READY = 2.0e-9,       // replica trip to the next accepted edge (s)
    parameter real SPLIT_MIN = 0.045,      // smallest split at SAE that the sense amplifier resolves (V)
    parameter real T_CELL_LAG = 0.0,       // cell discharge start behind the wordline at half supply (s)
    parameter real CELL_DROOP = 0.0,       // relative loss of cell current per volt of bitline fall (1/V)
    parameter real K00 = 4.0,              // tracking strength of each KSEL code
    parameter real K01 = 2.0,
    parameter real K10 = 8.0,
    parameter real K11 = 8.0,

    // Relative current change per volt and per volt squared of row-ground and substrate offset
    parameter real CELL_ROW_SLOPE = -2.5,
    parameter real CELL_ROW_CURVE = 0.0,
    parameter real CELL_SUB_SLOPE = 0.4,
    parameter real CELL_SUB_CURVE = 0.0,
    parameter real TRACK_ROW_SLOPE = -2.5,
    parameter real TRACK_ROW_CURVE = 0.0,
    parameter real TRACK_SUB_SLOPE = 0.4,
    parameter real TRACK_SUB_CURVE = 0.0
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

    real i_cell = I_CELL, i_track = I_TRACK, c_bl = C_BL, c_rbl = C_RBL, trip_ratio = TRIP_RATIO;
    real t_wl = T_WL, t_det = T_DET, t_out = T_OUT, t_write = T_WRITE, t_ready = T_READY;
    real split_min = SPLIT_MIN, t_cell_lag = T_CELL_LAG, cell_droop = CELL_DROOP;
    real k00 = K00, k01 = K01, k10 = K10, k11 = K11;
    real cell_row_slope = CELL_ROW_SLOPE, cell_row_curve = CELL_ROW_CURVE;
    real cell_sub_slope = CELL_SUB_SLOPE, cell_sub_curve = CELL_SUB_CURVE;
    real track_row_slope = TRACK_ROW_SLOPE, track_row_curve = TRACK_ROW_CURVE;
    real track_sub_slope = TRACK_SUB_SLOPE, track_sub_curve = TRACK_SUB_CURVE;

    logic [15:0] memory [0:15];
    logic busy = 1'b0;

    // State of the last access, kept for benches and debugging
    real strength;
    real cell_current, track_current;
    real replica_time, split_trip, split_sense, access_time;

    // Read plusargs over the parameters
    initial begin
        void'($value$plusargs("K00=%g", k00));
        void'($value$plusargs("K01=%g", k01));
        void'($value$plusargs("K10=%g", k10));
        void'($value$plusargs("K11=%g", k11));
        void'($value$plusargs("I_CELL=%g", i_cell));
        void'($value$plusargs("I_TRACK=%g", i_track));
        void'($value$plusargs("C_BL=%g", c_bl));
        void'($value$plusargs("C_RBL=%g", c_rbl));
        void'($value$plusargs("TRIP_RATIO=%g", trip_ratio));
        void'($value$plusargs("T_WL=%g", t_wl));
        void'($value$plusargs("T_DET=%g", t_det));
        void'($value$plusargs("T_OUT=%g", t_out));
        void'($value$plusargs("T_WRITE=%g", t_write));
        void'($value$plusargs("T_READY=%g", t_ready));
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

    // Run one access per accepted edge
    // The process is blocked for the whole access, so an edge that arrives while busy
    // is never seen, as the input latches of the macro stay closed.
    initial begin : access
        logic [3:0] address;
        logic [15:0] data;
        logic write, valid;
        real row_offset, substrate_offset, swing;

        forever begin
            @(posedge CLK);
            if (EN === 1'b0)
                continue;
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
            track_current = scaled(scaled(i_track, row_offset, track_row_slope, track_row_curve),
                                   substrate_offset, track_sub_slope, track_sub_curve);
            strength = decoded_strength(KSEL);
            if (strength == 0.0) begin
                // An unknown KSEL leaves the replica untimed
                valid = 1'b0;
                strength = 4.0;
            end

            // Replica discharges to the detector trip, the bitlines from the cell's own start
            swing = VDD - VSS - trip_ratio * (VDD - VSS);
            replica_time = c_rbl * swing / (strength * track_current);
            split_trip = bitline_fall(cell_current, replica_time - t_cell_lag);
            split_sense = bitline_fall(cell_current, replica_time - t_cell_lag + t_det);

            if (write === 1'b0) begin
                // Sense, latch and drive Q
                #(picoseconds(replica_time + t_det + t_out));
                access_time = t_wl + replica_time + t_det + t_out;
                if (!valid)
                    Q = 'x;
                else if (split_sense < split_min)
                    Q = 'x;
                else
                    Q = memory[address];
                #(picoseconds(t_ready - t_det - t_out));
            end else begin
                // T_WRITE counts from the replica's trip; a negative one ends the write before the trip
                #(picoseconds(replica_time + t_write));
                if (!valid || write !== 1'b1)
                    memory[address] = 'x;
                else
                    memory[address] = data;
                #(picoseconds(t_ready - t_write));
            end
            busy = 1'b0;
        end
    end

endmodule


module cuatracksram #(
    parameter real I_CELL = 54e-6,
    parameter real I_TRACK = 54e-6,
    parameter real C_BL = 25e-15,
    parameter real C_RBL = 30e-15,
    parameter real TRIP_RATIO = 0.5,
    parameter real T_WL = 0.83e-9,
    parameter real T_DET = 0.2e-9,
    parameter real T_OUT = 0.7e-9,
    parameter real T_WRITE = 0.4e-9,
    parameter real T_READY = 2.0e-9,
    parameter real SPLIT_MIN = 0.045,
    parameter real T_CELL_LAG = 0.0,
    parameter real CELL_DROOP = 0.0,
    parameter real K00 = 4.0,
    parameter real K01 = 2.0,
    parameter real K10 = 8.0,
    parameter real K11 = 8.0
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
        .I_CELL(I_CELL), .I_TRACK(I_TRACK), .C_BL(C_BL), .C_RBL(C_RBL), .TRIP_RATIO(TRIP_RATIO),
        .T_WL(T_WL), .T_DET(T_DET), .T_OUT(T_OUT), .T_WRITE(T_WRITE), .T_READY(T_READY),
        .SPLIT_MIN(SPLIT_MIN), .T_CELL_LAG(T_CELL_LAG), .CELL_DROOP(CELL_DROOP), .K00(K00), .K01(K01), .K10(K10), .K11(K11)
    ) core (
        .CLK(CLK), .EN(EN), .WE(WE), .A(A), .D(D), .Q(Q), .KSEL(KSEL),
        .VDD(VDD), .VSS(VSS), .VSUB(VSUB),
        .VSSR0(VSS), .VSSR1(VSS), .VSSR2(VSS), .VSSR3(VSS), .VSSR4(VSS), .VSSR5(VSS), .VSSR6(VSS),
        .VSSR7(VSS), .VSSR8(VSS), .VSSR9(VSS), .VSSR10(VSS), .VSSR11(VSS), .VSSR12(VSS),
        .VSSR13(VSS), .VSSR14(VSS), .VSSR15(VSS)
    );

endmodule
