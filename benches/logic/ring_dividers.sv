`timescale 1ns/1ps
// Behavioural divider chain (N = 16 + P, held low in reset) and divide-by-8 prescaler, counted
// on the behavioural oscillator's edges. As in the transistor chain, the first DIV rising edge
// after reset comes on the RESET_CYCLES-th input edge, and LATENCY is the chain's input-to-output
// delay in ns.
//
// The loop bench defines RING_DIVIDERS_RESTART_EDGES and RING_DIVIDERS_DELAY_NS (iverilog -D) from
// the divider characterised at its corner. There are no defaults, so a compile without them fails
// instead of falling back to a nominal chain.
module ring_dividers #(
  parameter int RESET_CYCLES = `RING_DIVIDERS_RESTART_EDGES,
  parameter real LATENCY = `RING_DIVIDERS_DELAY_NS
) (
  input  logic       vco,
  input  logic       div_rst,
  input  logic [3:0] p,
  output logic       div,
  output logic       clk8
);
  logic [4:0] count = 0;
  logic [1:0] count8 = 0;
  logic div_q = 0, clk8_q = 0;

  logic started = 0;
  logic [4:0] ratio;
  assign ratio = 5'd16 + 5'(p);

  // the count that wraps to 0 on the RESET_CYCLES-th edge after release
  always @(posedge vco or posedge div_rst)
    if (div_rst) begin
      count <= ratio - 5'(RESET_CYCLES);
      started <= 0;
      div_q <= 0;
    end else begin
      if (count == ratio - 5'd1) begin
        count <= 0;
        started <= 1;
        div_q <= 1;
      end else begin
        count <= count + 5'd1;
        div_q <= started && (count + 5'd1 < ratio / 2);
      end
    end

  always @(posedge vco) begin
    count8 <= count8 + 2'd1;
    if (count8 == 2'd3) clk8_q <= ~clk8_q;
  end

  // chain and prescaler delay
  always @(div_q) div <= #(LATENCY) div_q;
  always @(clk8_q) clk8 <= #(LATENCY) clk8_q;
endmodule
