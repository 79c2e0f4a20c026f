// cuatracksram model testbench
`timescale 1ps/1fs

module model_bench;

    real period = 6e-9;
    real supply = 1.2;
    real row_ground [0:15];
    real substrate = 0.0;
    integer errors = 0;
    real worst_access = 0.0;

    logic clk = 1'b0, en = 1'b0, we = 1'b0;
    logic [3:0] address = 4'd0;
    logic [15:0] data = 16'h0000;
    logic [1:0] ksel = 2'b00;
    wire [15:0] q;

    sram16x16 dut (
        .CLK(clk), .EN(en), .WE(we), .A(address), .D(data), .Q(q), .KSEL(ksel),
        .VDD(supply), .VSS(0.0), .VSUB(substrate),
        .VSSR0(row_ground[0]), .VSSR1(row_ground[1]), .VSSR2(row_ground[2]), .VSSR3(row_ground[3]),
        .VSSR4(row_ground[4]), .VSSR5(row_ground[5]), .VSSR6(row_ground[6]), .VSSR7(row_ground[7]),
        .VSSR8(row_ground[8]), .VSSR9(row_ground[9]), .VSSR10(row_ground[10]), .VSSR11(row_ground[11]),
        .VSSR12(row_ground[12]), .VSSR13(row_ground[13]), .VSSR14(row_ground[14]), .VSSR15(row_ground[15])
    );

    // Drive one clock period, inputs set a quarter period before the edge
    task automatic cycle(input logic enable, input logic write, input logic [3:0] word, input logic [15:0] value);
        #(period * 0.25e12);
        en = enable;
        we = write;
        address = word;
        data = value;
        #(period * 0.25e12);
        clk = 1'b1;
        #(period * 0.5e12);
        clk = 1'b0;
    endtask

    // Time every change of Q
    real last_change = 0.0;
    always @(q)
        last_change = $realtime;

    // Read a word, and time Q from the clock edge when it moves
    task automatic read(input logic [3:0] word, input logic [15:0] expected, input string label);
        real edge_time, access;
        edge_time = $realtime + period * 0.5e12;
        cycle(1'b1, 1'b0, word, 16'h0000);
        #(period * 0.5e12);
        if (q !== expected) begin
            errors = errors + 1;
            $display("%s: word %0d reads %h, expected %h", label, word, q, expected);
        end
        if (last_change > edge_time) begin
            access = (last_change - edge_time) * 1e-3;
            if (access > worst_access)
                worst_access = access;
            $display("%s: word %0d access %.4f ns, replica %.1f ps, split %.1f mV at the trip, %.1f mV at SAE",
                     label, word, access, dut.replica_time * 1e12, dut.split_trip * 1e3, dut.split_sense * 1e3);
        end else
            $display("%s: word %0d held at %h, replica %.1f ps, split %.1f mV at the trip, %.1f mV at SAE",
                     label, word, q, dut.replica_time * 1e12, dut.split_trip * 1e3, dut.split_sense * 1e3);
    endtask

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            errors = errors + 1;
            $display("check failed: %s", message);
        end
    endtask

    // Start an access, then move its inputs a given time after the edge
    // The new values go in by nonblocking assignment, so a move with no delay lands as the
    // output of a register clocked by the same edge would.
    task automatic moved(input logic enable, input logic write, input logic [3:0] word, input logic [15:0] value,
                         input real delay, input logic next_enable, input logic next_write,
                         input logic [3:0] next_word, input logic [15:0] next_value, input string label);
        string kind;
        kind = write ? "write" : "read";
        $display("%s: %s word %0d, inputs moved %.1f ps after the edge", label, kind, word, delay);
        #(period * 0.25e12);
        en = enable;
        we = write;
        address = word;
        data = value;
        #(period * 0.25e12);
        clk = 1'b1;
        #(delay);
        en <= next_enable;
        we <= next_write;
        address <= next_word;
        data <= next_value;
        #(period * 0.5e12 - delay);
        clk = 1'b0;
        #(period * 0.5e12);
    endtask

    initial begin : stimulus
        real nominal_split, nominal_trip, stepped_split, k_low, k_high, resolved;
        real low_trip, low_split, high_trip, high_split;
        real hold, last_inside, first_after;
        logic [15:0] held;
        integer row;

        void'($value$plusargs("PERIOD=%g", period));
        void'($value$plusargs("VDD=%g", supply));
        for (row = 0; row < 16; row = row + 1)
            row_ground[row] = 0.0;

        // Write the far and near rows, then read them as the transistor read does
        cycle(1'b1, 1'b1, 4'd15, 16'haaaa);
        cycle(1'b1, 1'b1, 4'd0, 16'h5555);
        check(q === 16'hxxxx, "Q moved during a write before any read");
        read(4'd15, 16'haaaa, "far");
        read(4'd0, 16'h5555, "near");
        $display("model_access_ns = %.6g", worst_access);
        check(worst_access > 0.0, "Q never moved in a read");
        nominal_split = dut.split_sense;
        nominal_trip = dut.split_trip;

        // Hold Q through a write and an idle cycle
        held = q;
        cycle(1'b1, 1'b1, 4'd3, 16'h1234);
        cycle(1'b0, 1'b0, 4'd0, 16'h0000);
        check(q === held, "Q changed without a read");
        read(4'd3, 16'h1234, "written");

        // Ignore an edge that arrives while the macro is busy
        fork
            cycle(1'b1, 1'b0, 4'd15, 16'h0000);
            begin
                @(posedge clk);
                #(0.5e3);
                address = 4'd0;
                clk = 1'b0;
                #(0.2e3);
                clk = 1'b1;
                #(0.2e3);
                clk = 1'b1;
            end
        join
        #(period * 1e12);
        check(q === 16'haaaa, "an edge during an access started a second one");

        // Decode every KSEL code, weakest at 01 and equal at 10 and 11
        ksel = 2'b01;
        read(4'd15, 16'haaaa, "k2");
        k_low = dut.strength;
        low_trip = dut.split_trip;
        low_split = dut.split_sense;
        ksel = 2'b10;
        read(4'd0, 16'h5555, "k8");
        k_high = dut.strength;
        high_trip = dut.split_trip;
        high_split = dut.split_sense;
        ksel = 2'b11;
        read(4'd15, 16'haaaa, "k8b");
        check(dut.strength > 0.99 * k_high && dut.strength < 1.01 * k_high, "KSEL 11 and 10 give different strengths");
        ksel = 2'b00;
        read(4'd0, 16'h5555, "k4");
        check(k_low < dut.strength && dut.strength < k_high, "KSEL 00 is not between KSEL 01 and 10");
        check(low_trip > nominal_trip && nominal_trip > high_trip, "the split at the trip does not fall as k rises");
        $display("model_k_ksel00 = %.6g", dut.strength);

        // Step the accessed row's ground and the substrate in both polarities
        row_ground[15] = 0.1;
        read(4'd15, 16'haaaa, "+row");
        stepped_split = dut.split_trip;
        row_ground[15] = -0.1;
        read(4'd15, 16'haaaa, "-row");
        row_ground[15] = 0.0;
        substrate = 0.1;
        read(4'd15, 16'haaaa, "+sub");
        substrate = -0.1;
        read(4'd15, 16'haaaa, "-sub");
        substrate = 0.0;
        check(stepped_split > 0.0, "no split under a row-ground step");

        // Lose the data when the split at SAE falls short
        resolved = dut.split_min;
        dut.split_min = 10.0;
        read(4'd0, 16'hxxxx, "short split");
        dut.split_min = resolved;

        // Keep a change at the edge harmless where the hold is not positive
        cycle(1'b1, 1'b1, 4'd14, 16'he0e0);
        dut.t_hold = -10e-12;
        moved(1'b1, 1'b1, 4'd14, 16'h0e0e, 0.0, 1'b1, 1'b0, 4'd3, 16'h0000, "inputs at the edge, negative hold");
        read(4'd14, 16'h0e0e, "written with a negative hold");

        // Open a 150 ps window, longer than the macro's own hold, and move inputs at its edges
        dut.t_hold = 150e-12;
        hold = dut.t_hold * 1e12;
        last_inside = hold - 1.0;
        first_after = hold + 1.0;
        $display("hold window %.1f ps", hold);
        for (row = 1; row < 14; row = row + 1)
            if (row != 3)
                cycle(1'b1, 1'b1, row, {4{row[3:0]}});

        // Lose Q in a read whose address moves, and keep every word
        read(4'd4, 16'h4444, "before hold");
        moved(1'b1, 1'b0, 4'd5, 16'h0000, 0.0, 1'b1, 1'b0, 4'd6, 16'h0000, "address at the edge");
        check(q === 16'hxxxx, "a read whose address moved at the edge gave a known Q");
        moved(1'b1, 1'b0, 4'd5, 16'h0000, last_inside, 1'b1, 1'b0, 4'd6, 16'h0000, "address inside");
        check(q === 16'hxxxx, "a read whose address moved inside the hold window gave a known Q");
        read(4'd5, 16'h5555, "kept after read");
        read(4'd6, 16'h6666, "kept after read");
        moved(1'b1, 1'b0, 4'd5, 16'h0000, first_after, 1'b1, 1'b0, 4'd6, 16'h0000, "address after");
        check(q === 16'h5555, "a read whose address moved after the hold window missed its word");

        // Ignore D in a read, and lose Q when EN moves
        moved(1'b1, 1'b0, 4'd9, 16'hffff, last_inside, 1'b1, 1'b0, 4'd9, 16'h0000, "data in a read");
        check(q === 16'h9999, "a data change inside the hold window of a read changed Q");
        moved(1'b1, 1'b0, 4'd9, 16'h0000, last_inside, 1'b0, 1'b0, 4'd9, 16'h0000, "enable in a read");
        check(q === 16'hxxxx, "a read whose EN moved inside the hold window gave a known Q");
        read(4'd9, 16'h9999, "kept after read");

        // Lose Q and the word in a read that WE turns into a possible write
        moved(1'b1, 1'b0, 4'd10, 16'h0000, last_inside, 1'b1, 1'b1, 4'd10, 16'h0000, "write enable in a read");
        check(q === 16'hxxxx, "a read whose WE rose inside the hold window gave a known Q");
        read(4'd10, 16'hxxxx, "possible write");
        read(4'd11, 16'hbbbb, "beside possible write");

        // Lose every word that a moving address reaches in a write
        moved(1'b1, 1'b1, 4'd5, 16'h0f0f, last_inside, 1'b1, 1'b1, 4'd6, 16'h0f0f, "address in a write");
        read(4'd4, 16'hxxxx, "reached");
        read(4'd5, 16'hxxxx, "reached");
        read(4'd6, 16'hxxxx, "reached");
        read(4'd7, 16'hxxxx, "reached");
        read(4'd13, 16'hdddd, "not reached");
        read(4'd1, 16'h1111, "not reached");

        // Write the latched word alone when the address moves after the window
        cycle(1'b1, 1'b1, 4'd5, 16'h5555);
        moved(1'b1, 1'b1, 4'd4, 16'h0404, first_after, 1'b1, 1'b1, 4'd5, 16'h0404, "address after, write");
        read(4'd4, 16'h0404, "written after");
        read(4'd5, 16'h5555, "kept after write");

        // Lose the written bits that D moves inside the window, and none after it
        moved(1'b1, 1'b1, 4'd9, 16'h00ff, last_inside, 1'b1, 1'b1, 4'd9, 16'h0f0f, "data in a write");
        read(4'd9, 16'b0000_xxxx_xxxx_1111, "data inside");
        moved(1'b1, 1'b1, 4'd12, 16'h00ff, first_after, 1'b1, 1'b1, 4'd12, 16'h0f0f, "data after, write");
        read(4'd12, 16'h00ff, "data after");

        // Lose the word when EN falls in a write, and Q too when WE falls
        moved(1'b1, 1'b1, 4'd13, 16'h0000, last_inside, 1'b0, 1'b1, 4'd13, 16'h0000, "enable in a write");
        read(4'd13, 16'hxxxx, "possible write");
        read(4'd1, 16'h1111, "before write enable");
        moved(1'b1, 1'b1, 4'd8, 16'h0000, 0.0, 1'b1, 1'b0, 4'd8, 16'h0000, "write enable at the edge");
        check(q === 16'hxxxx, "a write whose WE fell at the edge gave a known Q");
        read(4'd8, 16'hxxxx, "possible write");
        read(4'd2, 16'h2222, "beside possible write");

        // Start an unknown write where EN rises inside the window of an idle edge, and none after it
        moved(1'b0, 1'b1, 4'd11, 16'h0000, first_after, 1'b1, 1'b1, 4'd11, 16'h0000, "enable after an idle edge");
        read(4'd11, 16'hbbbb, "idle edge kept");
        moved(1'b0, 1'b1, 4'd11, 16'h0000, last_inside, 1'b1, 1'b1, 4'd11, 16'h0000, "enable inside an idle edge");
        read(4'd11, 16'hxxxx, "possible write from an idle edge");

        $display("model_split_trip_mv = %.6g", nominal_trip * 1e3);
        $display("model_split_sae_mv = %.6g", nominal_split * 1e3);
        $display("model_split_trip_k2_mv = %.6g", low_trip * 1e3);
        $display("model_split_sae_k2_mv = %.6g", low_split * 1e3);
        $display("model_split_trip_k8_mv = %.6g", high_trip * 1e3);
        $display("model_split_sae_k8_mv = %.6g", high_split * 1e3);
        $display("model_errors = %0d", errors);
        $finish;
    end

endmodule
