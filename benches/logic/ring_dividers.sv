`timescale 1ns/1ps
// Behavioural divider chain (N = 16 + P, held low in reset) and divide-by-8 prescaler, counted
// on the behavioural oscillator's edges.  LATENCY is the chain's input-to-output delay fitted
// from the transistor divider at the corner.
module ring_dividers #(parameter real LATENCY = 0.03) (
  input  logic       vco,
  input  logic       div_rst,
  input  logic [3:0] p,
  output logic       div,
  output logic       clk8
);
  logic [4:0] count = 0;
  logic [1:0] count8 = 0;
  logic div_q = 0, clk8_q = 0;

  always @(posedge vco or posedge div_rst)
    if (div_rst) begin
      count <= 0;
      div_q <= 0;
    end else begin
      count <= (count == 5'd15 + p) ? 5'd0 : count + 5'd1;
      div_q <= (count < (5'd16 + p) / 2);
    end

  always @(posedge vco) begin
    count8 <= count8 + 2'd1;
    if (count8 == 2'd3) clk8_q <= ~clk8_q;
  end

  // chain and prescaler delay
  always @(div_q) div <= #(LATENCY) div_q;
  always @(clk8_q) clk8 <= #(LATENCY) clk8_q;
endmodule
