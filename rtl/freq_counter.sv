`timescale 1ns/1ps

// Counts CLK8 for the reference domain. Two free-running 12-bit Gray counters,
// one on each edge of CLK8, are sampled on every REF edge through two-flop
// synchronisers, which is safe because at most one bit of each is moving at the
// sampling instant. `ticks` counts rising edges (C = f_vco W / 2 GHz over W
// reference cycles), and `half_ticks` counts both edges, so with the prescaler's
// 50% duty one of its steps is half a CLK8 period.
module freq_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk8,
    input  logic             clk8_rst_n,
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    output logic [WIDTH-1:0] ticks,
    output logic [WIDTH-1:0] half_ticks
);

    // Gray counters on both edges of CLK8
    logic [WIDTH-1:0] rise_binary;
    logic [WIDTH-1:0] rise_gray;
    logic [WIDTH-1:0] rise_next;
    logic [WIDTH-1:0] fall_binary;
    logic [WIDTH-1:0] fall_gray;
    logic [WIDTH-1:0] fall_next;

    assign rise_next = rise_binary + 1'b1;
    assign fall_next = fall_binary + 1'b1;

    always_ff @(posedge clk8 or negedge clk8_rst_n)
        if (!clk8_rst_n) begin
            rise_binary <= '0;
            rise_gray   <= '0;
        end else begin
            rise_binary <= rise_next;
            rise_gray   <= rise_next ^ (rise_next >> 1);
        end

    // Reset leaves on a rising edge, so these flops see half a CLK8 period of recovery
    always_ff @(negedge clk8 or negedge clk8_rst_n)
        if (!clk8_rst_n) begin
            fall_binary <= '0;
            fall_gray   <= '0;
        end else begin
            fall_binary <= fall_next;
            fall_gray   <= fall_next ^ (fall_next >> 1);
        end

    // Sample on REF
    logic [WIDTH-1:0] rise_ref;
    logic [WIDTH-1:0] fall_ref;

    sync_cell #(.WIDTH(WIDTH)) rise_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d(rise_gray), .q(rise_ref)
    );

    sync_cell #(.WIDTH(WIDTH)) fall_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d(fall_gray), .q(fall_ref)
    );

    // Gray to binary
    logic [WIDTH-1:0] rise_decoded;
    logic [WIDTH-1:0] fall_decoded;

    for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
        assign rise_decoded[i] = ^rise_ref[WIDTH-1:i];
        assign fall_decoded[i] = ^fall_ref[WIDTH-1:i];
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            ticks      <= '0;
            half_ticks <= '0;
        end else begin
            ticks      <= rise_decoded;
            half_ticks <= rise_decoded + fall_decoded;
        end

endmodule
