`timescale 1ns/1ps

// Behavioural stand-in for the analog loop, for the logic testbench, with the
// ports and knobs of pll_model. The ring frequency follows a band table and a
// real VCTRL, the filter and both pumps are integrated on a fixed 5 ps grid,
// and the divider, prescaler and PFD flag are derived from the integrated
// phase. The grid is offset by 2 ps so that no step ever lands on a reference
// edge.
module loop_model (
    input  logic       ref_clk,
    input  logic [3:0] band,
    input  logic [5:0] trim,
    input  logic [3:0] p,
    input  logic       up2,
    input  logic       dn2,
    input  logic       pfd_en,
    input  logic       preset,
    input  logic       div_rst,
    input  logic       bias_en,
    output logic       clk8,
    output logic       phok,
    output logic       div
);

    // Circuit values
    real vdd      = 0.70;
    real vmid     = 0.35;
    real r        = 12.0e3;
    real c1       = 6.0e-12;
    real c2       = 0.2e-12;
    real iu       = 2.0e-6;
    real i2       = 8.0e-6;
    real reset_delay = 40.0e-12;
    real phok_window = 60.0e-12;

    // Oscillator table, f_mid[band] (1 + kv dv + kq dv^2) with dv = VCTRL - VMID
    real f_mid [16];
    real kv          = 0.5;
    real kq          = -0.4;

    // Knobs
    real freq_scale   = 1.0;
    real band_scale [16];
    real gain_scale   = 1.0;
    real pump_scale   = 1.0;
    real coarse_scale = 1.0;

    // Directed PHOK, used instead of the model's when set
    bit  phok_forced = 0;
    bit  phok_value  = 0;

    // State
    real vctrl = 0.35;
    real vint  = 0.35;
    real phase = 0.0;
    real div_phase = 0.0;
    real frequency = 0.0;
    real up_time = -1.0;
    real dn_time = -1.0;
    real last_ref = -1.0;
    real last_div = -1.0e-6;
    real phok_due = -1.0;
    real last_error = 0.0;
    int  ref_edges = 0;
    int  div_edges = 0;
    bit  div_scheduled = 0;

    localparam real STEP = 5.0e-12;

    initial begin
        for (int b = 0; b < 16; b++) begin
            f_mid[b]      = 3.3e9 * (1.08 ** b);
            band_scale[b] = 1.0;
        end
        clk8 = 1'b0;
        phok = 1'b0;
        div  = 1'b0;
    end

    function automatic real table_frequency(input int b, input real volts);
        real dv;
        real f;
        if (volts < 0.0) volts = 0.0;
        if (volts > vdd) volts = vdd;
        dv = volts - vmid;
        f = f_mid[b] * (1.0 + kv * dv + kq * dv * dv);
        return f > 0.0 ? f : 0.0;
    endfunction

    function automatic real oscillator(input int b, input real v);
        real centre;
        real f;
        centre = table_frequency(b, vmid);
        f = freq_scale * band_scale[b] * (centre + gain_scale * (table_frequency(b, v) - centre));
        return f > 0.0 ? f : 0.0;
    endfunction

    // Moves the ring's phase as a reference step would, positive for a late ring
    task automatic phase_kick(input real seconds);
        phase     = phase - seconds * frequency;
        div_phase = div_phase - seconds * frequency;
    endtask

    function automatic real overlap(input real on, input real off, input real t0, input real t1);
        real a;
        real b;
        if (on < 0.0) return 0.0;
        a = on > t0 ? on : t0;
        b = off < t1 ? off : t1;
        return b > a ? b - a : 0.0;
    endfunction

    // Reference edges into the PFD
    always @(posedge ref_clk) begin
        last_ref = $realtime * 1.0e-9;
        ref_edges++;
        phok_due = last_ref + 1.0e-9;
        if (pfd_en && up_time < 0.0)
            up_time = last_ref;
    end

    initial begin
        #0.002;
        forever begin
            real t0;
            real t1;
            real n;
            real old_phase;
            real charge;
            real coarse;
            real reset_time;
            real i_r;
            real icp;

            #0.005;
            t1 = $realtime * 1.0e-9;
            t0 = t1 - STEP;
            n  = 16.0 + p;

            // Ring and prescaler
            frequency = bias_en ? oscillator(band, vctrl) : 0.0;
            old_phase = phase;
            phase     = phase + frequency * STEP;
            if ($floor(phase / 4.0) != $floor(old_phase / 4.0))
                clk8 = ~clk8;

            // Divider, first edge N cycles after release
            // The DIV output is scheduled at its interpolated edge, inside the next step
            if (div_rst || !bias_en) begin
                div_phase = 0.0;
                div = 1'b0;
            end else begin
                div_phase = div_phase + frequency * STEP;
                if (div_phase >= n / 2.0 && div_phase < n)
                    div = 1'b0;
                if (frequency > 0.0 && div_phase < n && div_phase + frequency * STEP >= n) begin
                    div <= #(((n - div_phase) / frequency) * 1.0e9) 1'b1;
                    div_scheduled = 1;
                end
                if (div_phase >= n) begin
                    if (!div_scheduled) div = 1'b1;
                    div_scheduled = 0;
                    div_phase = div_phase - n;
                    last_div  = t1 - div_phase / frequency;
                    div_edges++;
                    if (pfd_en && dn_time < 0.0)
                        dn_time = last_div;
                end
            end

            // PFD and main pump
            if (!pfd_en) begin
                up_time = -1.0;
                dn_time = -1.0;
            end
            icp = iu * (8.0 + trim) * pump_scale;
            reset_time = 1.0;
            if (up_time >= 0.0 && dn_time >= 0.0)
                reset_time = (up_time > dn_time ? up_time : dn_time) + reset_delay;
            charge = icp * (overlap(up_time, reset_time, t0, t1) - overlap(dn_time, reset_time, t0, t1));
            if (t1 >= reset_time) begin
                last_error = dn_time - up_time;
                up_time = -1.0;
                dn_time = -1.0;
            end

            // Coarse pump into VINT
            coarse = 0.0;
            if (bias_en && up2) coarse = coarse + i2 * coarse_scale * STEP;
            if (bias_en && dn2) coarse = coarse - i2 * coarse_scale * STEP;

            // Filter, VCTRL on C2 and through R to VINT on C1
            i_r   = (vctrl - vint) / r;
            vctrl = vctrl + (charge - i_r * STEP) / c2;
            vint  = vint + (i_r * STEP + coarse) / c1;
            if (vctrl < 0.0) vctrl = 0.0;
            if (vctrl > vdd) vctrl = vdd;
            if (vint < 0.0) vint = 0.0;
            if (vint > vdd) vint = vdd;
            if (preset) begin
                vctrl = vmid;
                vint  = vmid;
            end

            // PHOK settles 1 ns after the reference edge
            if (phok_due > 0.0 && t1 >= phok_due) begin
                phok_due = -1.0;
                if (phok_forced)
                    phok = phok_value;
                else
                    phok = pfd_en && (last_div - last_ref < phok_window)
                                  && (last_ref - last_div < phok_window);
            end
        end
    end

endmodule
