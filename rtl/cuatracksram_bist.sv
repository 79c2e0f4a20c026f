// March C- self-test engine for cuatracksram

module cuatracksram_bist #(
    parameter int ADDRESS_WIDTH = 4,
    parameter int DATA_WIDTH = 16
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     start,
    input  logic                     checkerboard,

    output logic                     mem_en,
    output logic                     mem_we,
    output logic [ADDRESS_WIDTH-1:0] mem_address,
    output logic [DATA_WIDTH-1:0]    mem_data,
    input  logic [DATA_WIDTH-1:0]    mem_q,

    output logic                     busy,
    output logic                     done,
    output logic                     pass,
    output logic                     fail,
    output logic [ADDRESS_WIDTH-1:0] fail_address,
    output logic [2:0]               fail_element
);

  localparam logic [ADDRESS_WIDTH-1:0] LAST_ADDRESS = '1;
  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  typedef enum logic [1:0] {IDLE, RUN, DRAIN, FINISHED} state_t;

  state_t                   state;
  logic [2:0]               element;
  logic [ADDRESS_WIDTH-1:0] address;
  logic                     writing;
  logic                     check_valid;
  logic [ADDRESS_WIDTH-1:0] check_address;
  logic [2:0]               check_element;
  logic [DATA_WIDTH-1:0]    check_expected;
  logic                     mismatch;

  // March C- elements
  //   0 up(w0)  1 up(r0,w1)  2 up(r1,w0)  3 down(r0,w1)  4 down(r1,w0)  5 down(r0)
  function automatic logic element_reads(input logic [2:0] e);
    return e != 3'd0;
  endfunction

  function automatic logic element_writes(input logic [2:0] e);
    return e != LAST_ELEMENT;
  endfunction

  function automatic logic element_down(input logic [2:0] e);
    return e >= 3'd3;
  endfunction

  // Value read first in an element; its write stores the inverse
  function automatic logic element_read_value(input logic [2:0] e);
    return e == 3'd2 || e == 3'd4;
  endfunction

  function automatic logic element_write_value(input logic [2:0] e);
    return e == 3'd1 || e == 3'd3;
  endfunction

  // Data background
  // The checkerboard alternates with the row so that neighbouring cells always hold opposite values.
  function automatic logic [DATA_WIDTH-1:0] background(input logic [ADDRESS_WIDTH-1:0] a,
                                                       input logic pattern);
    logic [DATA_WIDTH-1:0] word;
    for (int i = 0; i < DATA_WIDTH; i++) word[i] = pattern & (a[0] ^ i[0]);
    return word;
  endfunction

  // Next operation
  logic                     last_address;
  logic                     element_done;
  logic [2:0]               next_element;
  logic [ADDRESS_WIDTH-1:0] next_address;

  assign last_address = element_down(element) ? address == '0 : address == LAST_ADDRESS;
  assign element_done = last_address && (writing || !element_writes(element));
  assign next_element = element + 3'd1;

  always_comb begin
    if (!writing && element_writes(element))
      next_address = address;
    else if (!last_address)
      next_address = element_down(element) ? address - 1'b1 : address + 1'b1;
    else if (element_down(next_element))
      next_address = LAST_ADDRESS;
    else
      next_address = '0;
  end

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      element <= '0;
      address <= '0;
      writing <= 1'b0;
    end else begin
      case (state)
        IDLE, FINISHED:
          if (start) begin
            state   <= RUN;
            element <= '0;
            address <= '0;
            writing <= 1'b1;
          end
        RUN: begin
          address <= next_address;
          if (!writing && element_writes(element)) begin
            writing <= 1'b1;
          end else if (element_done && element == LAST_ELEMENT) begin
            state   <= DRAIN;
            writing <= 1'b0;
          end else if (element_done) begin
            element <= next_element;
            writing <= !element_reads(next_element);
          end else begin
            writing <= !element_reads(element);
          end
        end
        DRAIN:
          if (!check_valid) state <= FINISHED;
        default:
          state <= IDLE;
      endcase
    end
  end

  // Macro pins
  assign mem_en      = state == RUN;
  assign mem_we      = state == RUN && writing;
  assign mem_address = address;
  assign mem_data    = background(address, checkerboard)
                       ^ {DATA_WIDTH{element_write_value(element)}};

  // Read check pipeline
  // Q is valid about 3 ns after the edge that captures a read, so the expected word is held for one
  // cycle and compared at the following edge.

  assign mismatch = check_valid && mem_q != check_expected;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_valid    <= 1'b0;
      check_address  <= '0;
      check_element  <= '0;
      check_expected <= '0;
    end else begin
      check_valid    <= mem_en && !mem_we;
      check_address  <= address;
      check_element  <= element;
      check_expected <= background(address, checkerboard)
                        ^ {DATA_WIDTH{element_read_value(element)}};
    end
  end

  // Results
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fail         <= 1'b0;
      fail_address <= '0;
      fail_element <= '0;
    end else if ((state == IDLE || state == FINISHED) && start) begin
      fail         <= 1'b0;
      fail_address <= '0;
      fail_element <= '0;
    end else if (mismatch && !fail) begin
      fail         <= 1'b1;
      fail_address <= check_address;
      fail_element <= check_element;
    end
  end

  assign busy = state == RUN || state == DRAIN;
  assign done = state == FINISHED;
  assign pass = done && !fail;

endmodule
