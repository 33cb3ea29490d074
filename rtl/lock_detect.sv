`timescale 1ns/1ps

// Lock and loss-of-lock flags. PHOK is taken on the REF falling edge, once the
// detector's flag has settled, and LOCK is set after RUN consecutive PHOK
// cycles while the last window count is within tolerance. A missed PHOK or a
// tracking window outside tolerance clears LOCK and sets the sticky LOL, which
// only a register write clears. REF_STOP gates both outputs directly, since
// with REF stopped no edge reaches the flops. A band step leaves LOCK alone and
// only restarts the run, so `settled` tells when the loop has held lock for a
// full run after the step.
module lock_detect #(
    parameter int RUN = 80
) (
    input  logic clk,
    input  logic rst_n,
    input  logic phok,
    input  logic enable,
    input  logic step,
    input  logic count_ok,
    input  logic ref_stop,
    input  logic ref_stop_seen,
    input  logic lol_clear,
    output logic locked,
    output logic settled,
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
    logic             lost;
    logic             missed;

    assign missed = !phok_fall || !count_ok;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            run    <= '0;
            locked <= 1'b0;
            lost   <= 1'b0;
        end else begin
            if (!enable || !phok_fall || ref_stop_seen || step)
                run <= '0;
            else if (run != COUNT'(RUN))
                run <= run + 1'b1;

            if (!enable || ref_stop_seen)
                locked <= 1'b0;
            else if (locked && missed)
                locked <= 1'b0;
            else if (run >= COUNT'(RUN - 1) && phok_fall && count_ok)
                locked <= 1'b1;

            if (ref_stop_seen || (enable && locked && missed))
                lost <= 1'b1;
            else if (lol_clear)
                lost <= 1'b0;
        end

    assign settled = locked && count_ok && run == COUNT'(RUN);
    assign lock    = locked & ~ref_stop;
    assign lol     = lost | ref_stop;

endmodule
