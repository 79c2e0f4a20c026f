// Behavioural stand-in for the cuatracksram model

`timescale 1ns / 1ps

// Test input of the March C- testbench only, in place of the real-number model. Q goes unknown
// shortly after a read's edge and settles at the access time, so an engine that compares too
// early fails.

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
