`timescale 1ns/1ps

// Counts CLK8 cycles for the reference domain. A free-running 12-bit Gray
// counter on CLK8 is sampled on every REF edge through two-flop synchronisers,
// which is safe because at most one bit is moving at the sampling instant, and
// the sample is converted to binary. The count of a window of W reference
// cycles is the difference of two samples W cycles apart (C = f_vco W / 2 GHz).
module freq_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk8,
    input  logic             clk8_rst_n,
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    output logic [WIDTH-1:0] ticks
);

    // Gray counter on CLK8
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] binary_next;

    assign binary_next = binary + 1'b1;

    always_ff @(posedge clk8 or negedge clk8_rst_n)
        if (!clk8_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end

    // Sample on REF
    logic [WIDTH-1:0] gray_ref;

    sync_cell #(.WIDTH(WIDTH)) gray_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d(gray), .q(gray_ref)
    );

    // Gray to binary
    logic [WIDTH-1:0] decoded;

    for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
        assign decoded[i] = ^gray_ref[WIDTH-1:i];
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            ticks <= '0;
        else
            ticks <= decoded;

endmodule
