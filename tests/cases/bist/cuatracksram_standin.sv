// Behavioural stand-in for the cuatracksram model
// Used only by the March C- testbench until the real-number model lands. It keeps the pin timing
// that the engine depends on: inputs captured at the rising edge of CLK, Q unknown from shortly
// after a read's edge until the access time, then held until the next read.

`timescale 1ns / 1ps

module cuatracksram #(
    parameter real HOLD_NS = 0.5,
    parameter real ACCESS_NS = 3.0
) (
    input  logic        CLK,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic [1:0]  KSEL
);

  logic [15:0] words [16];
  logic [15:0] read_word;

  initial Q = 'x;

  // Access at the rising edge
  always @(posedge CLK) begin
    if (EN === 1'b1 && WE === 1'b1) begin
      words[A] <= D;
    end else if (EN === 1'b1 && WE === 1'b0) begin
      read_word = words[A];
      Q <= #(HOLD_NS) 'x;
      Q <= #(ACCESS_NS) read_word;
    end else if (EN !== 1'b0) begin
      Q <= #(HOLD_NS) 'x;
    end
  end

endmodule
