`timescale 1ns/1ps

// Pump trim from the measured loop gain. The gain bursts span SPAN coarse-pump
// cycles and move the count by `gain` half CLK8 periods, and Kvco is taken as
// proportional to G = gain / SPAN, so TRIM = round(K N / G) - 8 keeps
// Icp Kvco / N constant with Icp = Iu (8 + TRIM). SCALE is K times SPAN, and a
// restoring divider finds the quotient one bit a cycle. A quotient outside
// 8..71 is clamped to TRIM 0 or 63 and flagged.
module pump_trim #(
    parameter int WIDTH = 12,
    parameter int SCALE = 60,
    parameter logic [5:0] TRIM_RESET = 6'd17
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [4:0]       n,
    input  logic [WIDTH-1:0] gain,
    output logic             busy,
    output logic [5:0]       trim,
    output logic             clamped
);

    localparam int DIVIDEND = WIDTH + 1;

    logic [DIVIDEND-1:0] dividend;
    logic [DIVIDEND-2:0] quotient;
    logic [DIVIDEND-1:0] quotient_next;
    logic [WIDTH-1:0]    remainder;
    logic [WIDTH:0]      shifted;
    logic [WIDTH-1:0]    divisor;
    logic [3:0]          steps;
    logic                running;
    logic                fits;

    assign busy = start | running;

    // Rounded numerator, SCALE N + gain / 2
    logic [DIVIDEND-1:0] numerator;
    assign numerator = DIVIDEND'(SCALE) * DIVIDEND'(n) + DIVIDEND'(gain >> 1);

    // One restoring step
    assign shifted       = {remainder, dividend[DIVIDEND-1]};
    assign fits          = shifted >= {1'b0, divisor};
    assign quotient_next = {quotient, fits};

    // Clamp round(K N / G) - 8 to 0..63
    logic [5:0] bounded;
    logic       outside;

    assign outside = quotient_next < DIVIDEND'(8) || quotient_next > DIVIDEND'(71);

    always_comb
        if (quotient_next < DIVIDEND'(8))
            bounded = 6'd0;
        else if (quotient_next > DIVIDEND'(71))
            bounded = 6'd63;
        else
            bounded = 6'(quotient_next - DIVIDEND'(8));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dividend  <= '0;
            quotient  <= '0;
            remainder <= '0;
            divisor   <= '0;
            steps     <= '0;
            running   <= 1'b0;
            trim      <= TRIM_RESET;
            clamped   <= 1'b0;
        end else begin
            if (start) begin
                dividend  <= numerator;
                divisor   <= gain;
                quotient  <= '0;
                remainder <= '0;
                steps     <= 4'(DIVIDEND - 1);
                running   <= 1'b1;
                clamped   <= 1'b0;
            end else if (running) begin
                dividend  <= dividend << 1;
                quotient  <= quotient_next[DIVIDEND-2:0];
                remainder <= fits ? WIDTH'(shifted - {1'b0, divisor}) : shifted[WIDTH-1:0];

                if (steps == 0) begin
                    running <= 1'b0;
                    trim    <= bounded;
                    clamped <= outside;
                end else
                    steps <= steps - 1'b1;
            end
        end

endmodule
