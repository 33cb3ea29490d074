`timescale 1ns/1ps

// Multi-bit crossing for slowly changing buses. Every bit goes through its own
// two-flop synchroniser, and a word is taken only once two successive samples
// agree, so a sample torn by skew between the bits is never passed on. The
// source must hold each value for at least three destination cycles.
module sync_bus #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] sampled;
    logic [WIDTH-1:0] previous;

    sync_cell #(.WIDTH(WIDTH), .RESET(RESET)) bits (
        .clk(clk), .rst_n(rst_n), .d(d), .q(sampled)
    );

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            previous <= RESET;
            q        <= RESET;
        end else begin
            previous <= sampled;
            if (sampled == previous)
                q <= sampled;
        end

endmodule
