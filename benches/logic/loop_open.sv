`timescale 1ns/1ps
// Loop-bench logic for a phase-locked run with fixed codes: the behavioural dividers only.
module loop_open (
  input  logic vco,
  input  logic div_rst,
  input  logic [3:0] p,
  output logic div,
  output logic clk8
);
  ring_dividers chain (.vco(vco), .div_rst(div_rst), .p(p), .div(div), .clk8(clk8));
endmodule
