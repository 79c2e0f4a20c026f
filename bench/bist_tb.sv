// March C- engine testbench

`timescale 1ns / 1ps

module bist_tb;

  localparam real PERIOD_NS = 10.0;
  localparam int OPERATIONS = 10 * 16;
  localparam int TIMEOUT_CYCLES = 400;

  typedef enum int {NO_FAULT, STUCK, FLIP} fault_t;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        checkerboard = 1'b0;

  logic        mem_en;
  logic        mem_we;
  logic [3:0]  mem_address;
  logic [15:0] mem_data;
  logic [15:0] mem_q;
  logic [15:0] macro_data;
  logic        pin_en;
  logic        pin_we;
  logic [3:0]  pin_address;
  logic [15:0] pin_data;

  logic        busy;
  logic        done;
  logic        pass;
  logic        fail;
  logic [3:0]  fail_address;
  logic [2:0]  fail_element;

  int failures = 0;
  int reset_unknowns = 0;
  int checks = 0;

  always #(PERIOD_NS / 2) clk = ~clk;

  // Engine and macro
  cuatracksram_bist engine (
      .clk, .rst_n, .start, .checkerboard,
      .mem_en, .mem_we, .mem_address, .mem_data, .mem_q,
      .busy, .done, .pass, .fail, .fail_address, .fail_element
  );

  cuatracksram macro (
      .CLK(clk), .EN(pin_en), .WE(pin_we), .A(pin_address), .D(pin_data), .Q(mem_q),
      .KSEL(2'b00), .VDD(1.2), .VSS(0.0), .VSUB(0.0)
  );

  // Delay the engine's outputs to the macro
  // In RTL the engine's registers move at the clock edge itself, inside the macro's hold window.
  // The silicon's registers move a clock-to-output delay later. The model runs on its defaults, the
  // typical corner's figures, so the bench takes the shortest delay of the kit's typical Liberty:
  // sg13g2_stdcell_typ_1p20V_25C.lib, cell sg13g2_dfrbpq_1, arc CLK to Q (rising_edge), cell_fall
  // at the smallest input transition (18.6 ps) and load (1 fF) of the table (cell_rise 0.156308 ns).
  localparam real FLOP_TYPICAL_CLOCK_TO_Q_NS = 0.154252;

  always @(mem_en) pin_en <= #(FLOP_TYPICAL_CLOCK_TO_Q_NS) mem_en;
  always @(mem_we) pin_we <= #(FLOP_TYPICAL_CLOCK_TO_Q_NS) mem_we;
  always @(mem_address) pin_address <= #(FLOP_TYPICAL_CLOCK_TO_Q_NS) mem_address;
  always @(macro_data) pin_data <= #(FLOP_TYPICAL_CLOCK_TO_Q_NS) macro_data;

  // Bench fault on the stored word
  // A stuck bit forces one bit of every word written to one address. A flip inverts one bit of
  // exactly one write to that address (the Nth), so the next March element to read it must fail.
  fault_t      fault_kind = NO_FAULT;
  logic [3:0]  fault_address;
  int          fault_bit;
  logic        fault_value;
  int          fault_write;
  int          writes_to_fault;

  always_comb begin
    macro_data = mem_data;
    if (mem_en === 1'b1 && mem_we === 1'b1 && mem_address === fault_address) begin
      if (fault_kind == STUCK) macro_data[fault_bit] = fault_value;
      if (fault_kind == FLIP && writes_to_fault == fault_write - 1)
        macro_data[fault_bit] = ~mem_data[fault_bit];
    end
  end

  always @(posedge clk)
    if (mem_en === 1'b1 && mem_we === 1'b1 && mem_address === fault_address)
      writes_to_fault <= writes_to_fault + 1;

  // Reference March C- sequence
  logic        expect_write [OPERATIONS];
  logic [3:0]  expect_address [OPERATIONS];
  logic [15:0] expect_data [OPERATIONS];
  int          operation;
  int          sequence_errors;

  function automatic logic [15:0] pattern_word(input int address, input logic pattern);
    return pattern ? ((address % 2) ? 16'h5555 : 16'haaaa) : 16'h0000;
  endfunction

  task automatic build_reference(input logic pattern);
    int n = 0;
    int address;
    for (int element = 0; element < 6; element++) begin
      for (int step = 0; step < 16; step++) begin
        address = element >= 3 ? 15 - step : step;
        if (element > 0) begin
          expect_write[n] = 1'b0;
          expect_address[n] = address;
          expect_data[n] = 'x;
          n++;
        end
        if (element < 5) begin
          expect_write[n] = 1'b1;
          expect_address[n] = address;
          expect_data[n] = pattern_word(address, pattern) ^ {16{element == 1 || element == 3}};
          n++;
        end
      end
    end
  endtask

  // Pin monitor
  // Every edge out of reset must see known pins, and every access must be the next one of the
  // reference sequence.
  always @(posedge clk) begin
    if (rst_n !== 1'b1) begin
      operation = 0;
    end else begin
      if (mem_en !== 1'b0 && mem_en !== 1'b1) begin
        sequence_errors++;
        $display("  unknown EN at %0t", $time);
      end else if (mem_en) begin
        if ($isunknown(mem_we) || $isunknown(mem_address) || (mem_we && $isunknown(mem_data))) begin
          sequence_errors++;
          $display("  unknown access pins at %0t", $time);
        end else if (operation >= OPERATIONS) begin
          sequence_errors++;
          $display("  access %0d beyond the March C- sequence", operation);
        end else if (mem_we !== expect_write[operation] || mem_address !== expect_address[operation]
                     || (mem_we && mem_data !== expect_data[operation])) begin
          if (sequence_errors < 5)
            $display("  access %0d is %s %0d %h, expected %s %0d %h", operation,
                     mem_we ? "write" : "read", mem_address, mem_data,
                     expect_write[operation] ? "write" : "read", expect_address[operation],
                     expect_data[operation]);
          sequence_errors++;
        end
        operation++;
      end
    end
  end

  // Read data monitor
  // The engine compares Q with !=, which an unknown word passes, so the bench counts the reads whose
  // data are unknown at the edge where the engine compares them.
  logic        read_pending = 1'b0;
  int          unknown_reads = 0;

  always @(posedge clk) begin
    if (read_pending && $isunknown(mem_q)) begin
      if (unknown_reads < 5) $display("  unknown read data %h at %0t", mem_q, $time);
      unknown_reads++;
    end
    read_pending <= rst_n === 1'b1 && mem_en === 1'b1 && mem_we === 1'b0;
  end

  // Checks
  task automatic check(input logic condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("  FAIL %s", what);
    end
  endtask

  function automatic int unknown_bits(input logic [63:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic count_unknowns(input string when);
    int count;
    count = unknown_bits(mem_en, 1) + unknown_bits(mem_we, 1) + unknown_bits(mem_address, 4)
            + unknown_bits(mem_data, 16) + unknown_bits(busy, 1) + unknown_bits(done, 1)
            + unknown_bits(pass, 1) + unknown_bits(fail, 1) + unknown_bits(fail_address, 4)
            + unknown_bits(fail_element, 3);
    if (count > 0) $display("  %0d unknown output bits %s", count, when);
    reset_unknowns += count;
  endtask

  task automatic check_idle(input string when);
    count_unknowns(when);
    check(mem_en === 1'b0 && busy === 1'b0 && done === 1'b0 && pass === 1'b0 && fail === 1'b0,
          {"engine idle ", when});
  endtask

  // One self-test run
  task automatic run_march(input string name, input logic pattern, input fault_t kind,
                           input int address, input int bit_index, input logic value,
                           input int write_number, input int expect_element);
    int cycles = 0;
    $display("run %s", name);
    build_reference(pattern);
    operation = 0;
    sequence_errors = 0;
    unknown_reads = 0;
    fault_kind = kind;
    fault_address = address;
    fault_bit = bit_index;
    fault_value = value;
    fault_write = write_number;
    writes_to_fault = 0;

    @(negedge clk);
    checkerboard = pattern;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end

    check(done === 1'b1, $sformatf("%s: done within %0d cycles", name, TIMEOUT_CYCLES));
    check(sequence_errors == 0, $sformatf("%s: %0d accesses off the March C- sequence", name,
                                          sequence_errors));
    check(operation == OPERATIONS, $sformatf("%s: %0d accesses, expected %0d", name, operation,
                                             OPERATIONS));
    check(unknown_reads == 0, $sformatf("%s: %0d reads with unknown data", name, unknown_reads));
    if (kind == NO_FAULT) begin
      check(pass === 1'b1 && fail === 1'b0, $sformatf("%s: pass", name));
    end else begin
      check(pass === 1'b0 && fail === 1'b1, $sformatf("%s: fail", name));
      check(fail_address === address[3:0],
            $sformatf("%s: failing address %0d, expected %0d", name, fail_address, address));
      if (expect_element >= 0)
        check(fail_element === expect_element[2:0],
              $sformatf("%s: failing element %0d, expected %0d", name, fail_element,
                        expect_element));
    end
    fault_kind = NO_FAULT;
    $display("  %0d cycles, pass %b, fail %b, address %0d, element %0d", cycles, pass, fail,
             fail_address, fail_element);
  endtask

  task automatic reset_engine();
    @(negedge clk);
    rst_n = 1'b0;
    #1 check_idle("in reset");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) begin
      @(negedge clk);
      check_idle("after reset");
    end
  endtask

  // Reset test
  // Checks every output for X and Z from power-up, in reset, after release and after a reset
  // that lands in the middle of a run.
  task automatic reset_test();
    $display("reset test");
    build_reference(1'b0);
    repeat (2) @(negedge clk);
    reset_engine();

    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (37) @(negedge clk);
    #2 rst_n = 1'b0;
    #1 check_idle("in a reset during a run");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) begin
      @(negedge clk);
      check_idle("after a reset during a run");
    end

    sequence_errors = 0;
    unknown_reads = 0;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (200) begin
      @(negedge clk);
      count_unknowns("during a run after reset");
    end
    check(pass === 1'b1, "run after a reset during a run passes");
    check(sequence_errors == 0 && operation == OPERATIONS, "run after a reset follows March C-");
    check(unknown_reads == 0, "run after a reset reads known data");
  endtask

  // March runs
  task automatic march_test();
    reset_engine();
    run_march("clean, solid", 1'b0, NO_FAULT, 0, 0, 1'b0, 0, -1);
    run_march("clean, checkerboard", 1'b1, NO_FAULT, 0, 0, 1'b0, 0, -1);
    run_march("stuck-at-1, word 5 bit 3, solid", 1'b0, STUCK, 5, 3, 1'b1, 0, 1);
    run_march("stuck-at-0, word 12 bit 0, checkerboard", 1'b1, STUCK, 12, 0, 1'b0, 0, 2);
    run_march("stuck-at-1, word 15 bit 15, checkerboard", 1'b1, STUCK, 15, 15, 1'b1, 0, -1);
    run_march("stuck-at-0, word 0 bit 7, solid", 1'b0, STUCK, 0, 7, 1'b0, 0, 2);
    run_march("flip in element 0, word 0 bit 15, solid", 1'b0, FLIP, 0, 15, 1'b0, 1, 1);
    run_march("flip in element 1, word 7 bit 8, checkerboard", 1'b1, FLIP, 7, 8, 1'b0, 2, 2);
    run_march("flip in element 2, word 15 bit 1, solid", 1'b0, FLIP, 15, 1, 1'b0, 3, 3);
    run_march("flip in element 3, word 9 bit 6, checkerboard", 1'b1, FLIP, 9, 6, 1'b0, 4, 4);
    run_march("flip in element 4, word 3 bit 11, solid", 1'b0, FLIP, 3, 11, 1'b0, 5, 5);
    run_march("clean after faults, solid", 1'b0, NO_FAULT, 0, 0, 1'b0, 0, -1);
  endtask

  initial begin
    string test;
    if (!$value$plusargs("test=%s", test)) test = "march";
    fault_address = 0;
    fault_bit = 0;
    fault_value = 1'b0;
    fault_write = 0;
    writes_to_fault = 0;
    operation = 0;
    sequence_errors = 0;
    $display("engine clock to Q %.1f ps, macro hold %.1f ps", FLOP_TYPICAL_CLOCK_TO_Q_NS * 1e3,
             macro.core.t_hold * 1e12);

    if (test == "reset") begin
      reset_test();
      $display("reset_unknowns = %0d", reset_unknowns);
    end else begin
      march_test();
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("finished %s", test);
    $finish;
  end

endmodule
