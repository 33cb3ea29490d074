`timescale 1ns/1ps

// Lock and loss-of-lock flags. PHOK is taken on the REF falling edge, once the
// detector's flag has settled, and LOCK is set after RUN consecutive PHOK
// cycles while the last window count is within tolerance. A missed PHOK clears
// LOCK and sets the sticky LOL, which only a register write clears. REF_STOP
// gates both outputs directly, since with REF stopped no edge reaches the flops.
// A band step clears LOCK without LOL, because the loop is meant to pull in again.
module lock_detect #(
    parameter int RUN = 80
) (
    input  logic clk,
    input  logic rst_n,
    input  logic phok,
    input  logic enable,
    input  logic restart,
    input  logic count_ok,
    input  logic ref_stop,
    input  logic ref_stop_seen,
    input  logic lol_clear,
    output logic locked,
    output logic lock,
    output logic lol
);

    // PHOK on the falling edge
    logic phok_fall;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            phok_fall <= 1'b0;
        else
            phok_fall <= phok;

    // Consecutive PHOK cycles
    localparam int COUNT = $clog2(RUN + 1);
    logic [COUNT-1:0] run;
    logic                     lost;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            run    <= '0;
            locked <= 1'b0;
            lost   <= 1'b0;
        end else begin
            if (!enable || !phok_fall || ref_stop_seen || restart)
                run <= '0;
            else if (run != COUNT'(RUN))
                run <= run + 1'b1;

            if (!enable || ref_stop_seen || restart)
                locked <= 1'b0;
            else if (locked && !phok_fall)
                locked <= 1'b0;
            else if (run >= COUNT'(RUN - 1) && phok_fall && count_ok)
                locked <= 1'b1;

            if (ref_stop_seen || (enable && locked && !phok_fall && !restart))
                lost <= 1'b1;
            else if (lol_clear)
                lost <= 1'b0;
        end

    assign lock = locked & ~ref_stop;
    assign lol  = lost | ref_stop;

endmodule
