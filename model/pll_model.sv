`timescale 1ns/1fs

// Real-number model of the analog loop that pll_ctrl drives. The ring's phase is
// integrated from the characterised frequency table, and the filter is advanced in
// closed form between events with the pump currents held over each short step. The
// PFD, divider and prescaler act on the ring's rising edges and drop edges above
// their measured speed limits. Every parameter comes from +params=PATH at time 0.
// The window detector's flags compare VCTRL with two thresholds while PFD_EN is high.
module pll_model (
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
    output logic       div,
    output logic       vctrl_high,
    output logic       vctrl_low
);

    // Hooks for testbenches
    real vctrl        = 0.0;
    real vint         = 0.0;
    real frequency    = 0.0;
    real phase        = 0.5;
    real freq_scale   = 1.0;
    real band_scale [16];
    real gain_scale   = 1.0;
    real pump_scale   = 1.0;
    real coarse_scale = 1.0;
    bit  phok_forced  = 1'b0;
    bit  phok_value   = 1'b0;
    int  assertions   = 0;
    int  ring_edges   = 0;
    int  div_edges    = 0;
    int  clk8_edges   = 0;
    int  div_dropped  = 0;
    int  prescaler_dropped = 0;

    // Parameters from the file
    real corner_temp_c;
    real vdd;
    real vmid;
    real r;
    real c1;
    real c2;
    real pfd_reset;
    real phok_window;
    real div_delay;
    real div_fmax;
    real prescaler_fmax;
    real ring_gate_load;
    real vwin_low;
    real vwin_high;
    int  div_restart_edges;

    // Tables, kept in one store and found by offset
    real store [$];
    int  vctrl_grid_at;
    int  vctrl_points;
    int  band_at [16];
    real band_mid [16];
    int  pump_grid_at;
    int  pump_points;
    int  up00_at;
    int  dn00_at;
    int  up63_at;
    int  dn63_at;
    int  up17_at;
    int  dn17_at;
    int  vint_grid_at;
    int  vint_points;
    int  up2_at;
    int  dn2_at;
    bit  loaded = 1'b0;

    // Inputs as last applied
    logic [3:0] band_q   = 4'd0;
    logic [5:0] trim_q   = 6'd0;
    logic [3:0] p_q      = 4'd0;
    bit         up2_q    = 1'b0;
    bit         dn2_q    = 1'b0;
    bit         pfd_en_q = 1'b0;
    bit         preset_q = 1'b0;
    bit         div_rst_q = 1'b1;
    bit         bias_q   = 1'b0;
    real        freq_scale_q   = 1.0;
    real        band_scale_q [16];
    real        gain_scale_q   = 1.0;
    real        pump_scale_q   = 1.0;
    real        coarse_scale_q = 1.0;

    // State
    real t_last          = 0.0;
    real next_rise       = 1.0;
    real vctrl_written   = 0.0;
    real vint_written    = 0.0;
    bit  up_q            = 1'b0;
    bit  dn_q            = 1'b0;
    bit  reset_pending   = 1'b0;
    bit  wake            = 1'b0;
    bit  outside_rails   = 1'b0;
    real last_ref        = -1.0;
    real last_div        = -1.0;

    int  div_count        = 0;
    int  div_target       = 0;
    int  div_high_count   = 0;
    bit  div_dropped_last = 1'b0;
    bit  div_kept_above   = 1'b0;
    int  prescaler_count  = 0;
    bit  prescaler_dropped_last = 1'b0;
    bit  prescaler_kept_above   = 1'b0;

    localparam real MAX_STEP     = 1.0e-9;
    localparam real RAIL_STEP    = 2.0e-3;
    localparam real RAIL_MARGIN  = 5.0e-3;
    localparam real PHOK_DELAY   = 0.75;
    localparam real STOPPED_HZ   = 1.0e6;
    // Window detector thresholds as fractions of vdd, the ladder taps of spice/vwin.sp, for
    // files that do not give them
    localparam real VWIN_LOW_DEFAULT  = 2.0 / 7.0;
    localparam real VWIN_HIGH_DEFAULT = 5.0 / 7.0;

    // ------------------------------------------------------------------
    // Parameter file

    string REQUIRED [] = '{"corner_temp_c", "vdd_v", "vmid_v", "r_ohm", "c1_f", "c2_f", "vctrl_grid_v",
                           "pump_grid_v", "up_trim00_a", "dn_trim00_a", "up_trim63_a", "dn_trim63_a",
                           "up_trim17_a", "dn_trim17_a", "vint_grid_v", "up2_a", "dn2_a", "pfd_reset_s",
                           "phok_window_s", "div_restart_edges", "div_delay_s", "div_fmax_hz",
                           "prescaler_fmax_hz"};
    string PUMP_ROWS [] = '{"up_trim00_a", "dn_trim00_a", "up_trim63_a", "dn_trim63_a", "up_trim17_a",
                            "dn_trim17_a"};

    string tokens [$];
    string names_seen [$];
    int    lengths_seen [$];

    // Queue elements are copied out first, because Icarus cannot compare them in place
    function automatic int length_of(input string name);
        string seen;
        foreach (names_seen[k]) begin
            seen = names_seen[k];
            if (seen == name)
                return lengths_seen[k];
        end
        return -1;
    endfunction

    // Icarus reads "\r" in a literal as a plain r, so white space is matched by code
    function automatic bit blank(input byte c);
        return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;
    endfunction

    function automatic void split(input string line);
        int start;
        int i;
        tokens.delete();
        i = 0;
        while (i < line.len()) begin
            while (i < line.len() && blank(line[i]))
                i++;
            start = i;
            while (i < line.len() && !blank(line[i]))
                i++;
            if (i > start)
                tokens.push_back(line.substr(start, i - 1));
        end
    endfunction

    function automatic string strip_comment(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") begin
                if (i == 0)
                    return "";
                return line.substr(0, i - 1);
            end
        return line;
    endfunction

    function automatic real number(input string token, input string name, input int line_number);
        real value;
        string rest;
        if ($sscanf(token, "%f%s", value, rest) != 1)
            $fatal(1, "params line %0d: %s: '%s' is not a number", line_number, name, token);
        return value;
    endfunction

    // Store the values of one line and return their offset
    function automatic int keep(input int line_number);
        int at;
        at = store.size();
        for (int k = 1; k < tokens.size(); k++)
            store.push_back(number(tokens[k], tokens[0], line_number));
        return at;
    endfunction

    // Band of a name bandNN_hz, or -1
    function automatic int band_name(input string name);
        byte tens;
        byte units;
        int  index;
        if (name.len() != 9 || name.substr(0, 3) != "band" || name.substr(6, 8) != "_hz")
            return -1;
        tens  = name[4];
        units = name[5];
        if (tens < 8'd48 || tens > 8'd57 || units < 8'd48 || units > 8'd57)
            return -1;
        index = (tens - 8'd48) * 10 + (units - 8'd48);
        return index < 16 ? index : -1;
    endfunction

    function automatic real single(input int line_number);
        if (tokens.size() != 2)
            $fatal(1, "params line %0d: %s takes one value, got %0d", line_number, tokens[0], tokens.size() - 1);
        return number(tokens[1], tokens[0], line_number);
    endfunction

    task automatic read_params();
        string path;
        string line;
        string name;
        int    fd;
        int    line_number;
        int    count;
        int    vsn_at;
        int    band_index;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "params: no +params=PATH given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "params: cannot open %s", path);

        vctrl_grid_at = -1;
        pump_grid_at  = -1;
        vint_grid_at  = -1;
        for (int b = 0; b < 16; b++)
            band_at[b] = -1;
        line_number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0)
                break;
            line_number++;
            split(strip_comment(line));
            if (tokens.size() == 0)
                continue;
            name = tokens[0];
            if (tokens.size() < 2)
                $fatal(1, "params line %0d: %s has no value", line_number, name);
            if (length_of(name) >= 0)
                $fatal(1, "params line %0d: %s given twice", line_number, name);
            count = tokens.size() - 1;
            names_seen.push_back(name);
            lengths_seen.push_back(count);

            // An if chain, because Icarus mismatches string case items
            band_index = band_name(name);
            if (band_index >= 0)
                band_at[band_index] = keep(line_number);
            else if (name == "div_restart_edges") begin
                real edges;
                edges = single(line_number);
                if (edges != $floor(edges) || edges < 1)
                    $fatal(1, "params line %0d: div_restart_edges must be a whole number of edges, got %g",
                           line_number, edges);
                div_restart_edges = int'(edges);
            end
            else if (name == "corner_temp_c")
                corner_temp_c = single(line_number);
            else if (name == "vdd_v")
                vdd = single(line_number);
            else if (name == "vmid_v")
                vmid = single(line_number);
            else if (name == "r_ohm")
                r = single(line_number);
            else if (name == "c1_f")
                c1 = single(line_number);
            else if (name == "c2_f")
                c2 = single(line_number);
            else if (name == "pfd_reset_s")
                pfd_reset = single(line_number);
            else if (name == "phok_window_s")
                phok_window = single(line_number);
            else if (name == "div_delay_s")
                div_delay = single(line_number);
            else if (name == "div_fmax_hz")
                div_fmax = single(line_number);
            else if (name == "prescaler_fmax_hz")
                prescaler_fmax = single(line_number);
            else if (name == "ring_gate_load_f")
                ring_gate_load = single(line_number);
            else if (name == "vwin_low_v")
                vwin_low = single(line_number);
            else if (name == "vwin_high_v")
                vwin_high = single(line_number);
            else if (name == "vctrl_grid_v") begin
                vctrl_grid_at = keep(line_number);
                vctrl_points = count;
            end
            else if (name == "pump_grid_v") begin
                pump_grid_at = keep(line_number);
                pump_points = count;
            end
            else if (name == "vint_grid_v") begin
                vint_grid_at = keep(line_number);
                vint_points = count;
            end
            else if (name == "up_trim00_a")
                up00_at = keep(line_number);
            else if (name == "dn_trim00_a")
                dn00_at = keep(line_number);
            else if (name == "up_trim63_a")
                up63_at = keep(line_number);
            else if (name == "dn_trim63_a")
                dn63_at = keep(line_number);
            else if (name == "up_trim17_a")
                up17_at = keep(line_number);
            else if (name == "dn_trim17_a")
                dn17_at = keep(line_number);
            else if (name == "up2_a")
                up2_at = keep(line_number);
            else if (name == "dn2_a")
                dn2_at = keep(line_number);
            // read for the loop bench's behavioural ring, unused here
            else if (name == "vsn_grid_v")
                vsn_at = keep(line_number);
            else
                $fatal(1, "params line %0d: unknown name %s", line_number, name);
        end
        $fclose(fd);

        if (length_of("vwin_low_v") < 0)
            vwin_low = VWIN_LOW_DEFAULT * vdd;
        if (length_of("vwin_high_v") < 0)
            vwin_high = VWIN_HIGH_DEFAULT * vdd;

        // Every required name, each row of its grid's length
        foreach (REQUIRED[k]) begin
            name = REQUIRED[k];
            if (length_of(name) < 0)
                $fatal(1, "params: %s missing from %s", name, path);
        end
        for (int b = 0; b < 16; b++) begin
            name = $sformatf("band%02d_hz", b);
            if (length_of(name) < 0)
                $fatal(1, "params: %s missing from %s", name, path);
            if (length_of(name) != vctrl_points)
                $fatal(1, "params: %s has %0d values against %0d VCTRL points", name, length_of(name), vctrl_points);
        end
        foreach (PUMP_ROWS[k]) begin
            name = PUMP_ROWS[k];
            if (length_of(name) != pump_points)
                $fatal(1, "params: %s has %0d values against %0d pump points", name, length_of(name),
                       pump_points);
        end
        if (length_of("vsn_grid_v") >= 0 && length_of("vsn_grid_v") != vctrl_points)
            $fatal(1, "params: vsn_grid_v has %0d values against %0d VCTRL points", length_of("vsn_grid_v"),
                   vctrl_points);
        if (length_of("up2_a") != vint_points || length_of("dn2_a") != vint_points)
            $fatal(1, "params: up2_a and dn2_a need %0d values, one per VINT point", vint_points);

        // Values that make physical sense
        if (vdd <= 0.0 || vmid <= 0.0 || vmid >= vdd)
            $fatal(1, "params: vdd_v %g and vmid_v %g out of order", vdd, vmid);
        if (r <= 0.0 || c1 <= 0.0 || c2 <= 0.0)
            $fatal(1, "params: r_ohm, c1_f and c2_f must be positive");
        if (vwin_low <= 0.0 || vwin_high >= vdd || vwin_low >= vwin_high)
            $fatal(1, "params: window thresholds %g and %g V out of order", vwin_low, vwin_high);
        if (pfd_reset <= 0.0 || phok_window <= 0.0 || div_delay < 0.0 || div_fmax <= 0.0 || prescaler_fmax <= 0.0)
            $fatal(1, "params: timing or speed limit not positive");
        check_grid("vctrl_grid_v", vctrl_grid_at, vctrl_points);
        check_grid("pump_grid_v", pump_grid_at, pump_points);
        check_grid("vint_grid_v", vint_grid_at, vint_points);
        for (int k = 0; k < store.size(); k++)
            if (store[k] != store[k])
                $fatal(1, "params: NaN in %s", path);

        for (int b = 0; b < 16; b++)
            band_mid[b] = interpolate(vmid, vctrl_grid_at, band_at[b], vctrl_points);
        loaded = 1'b1;
        $display("@ PARAMS %s", path);
        $display("@ VWIN %.6f %.6f", vwin_low, vwin_high);
        report_trim17();
    endtask

    function automatic void check_grid(input string name, input int at, input int points);
        if (points < 2)
            $fatal(1, "params: %s needs at least two points", name);
        for (int k = 1; k < points; k++)
            if (store[at + k] <= store[at + k - 1])
                $fatal(1, "params: %s not rising at point %0d", name, k);
        if (store[at] > 1.0e-3 || store[at + points - 1] < vdd - 1.0e-3)
            $fatal(1, "params: %s spans %g to %g V, not 0 to vdd", name, store[at], store[at + points - 1]);
    endfunction

    // TRIM 17 against the straight line between TRIM 0 and TRIM 63, inside the control window
    function automatic void report_trim17();
        real worst;
        real v;
        real line;
        worst = 0.0;
        for (int k = 0; k < pump_points; k++) begin
            v = store[pump_grid_at + k];
            if (v < 0.15 || v > vdd - 0.15)
                continue;
            line = store[up00_at + k] + (store[up63_at + k] - store[up00_at + k]) * 17.0 / 63.0;
            if (store[up17_at + k] > 0.0 && $abs(line / store[up17_at + k] - 1.0) > worst)
                worst = $abs(line / store[up17_at + k] - 1.0);
            line = store[dn00_at + k] + (store[dn63_at + k] - store[dn00_at + k]) * 17.0 / 63.0;
            if (store[dn17_at + k] > 0.0 && $abs(line / store[dn17_at + k] - 1.0) > worst)
                worst = $abs(line / store[dn17_at + k] - 1.0);
        end
        $display("@ TRIM17 %.4f", worst * 100.0);
    endfunction

    // ------------------------------------------------------------------
    // Tables

    function automatic real interpolate(input real x, input int grid_at, input int values_at, input int points);
        int low;
        int high;
        int mid;
        real x0;
        real x1;
        if (x <= store[grid_at])
            return store[values_at];
        if (x >= store[grid_at + points - 1])
            return store[values_at + points - 1];
        low = 0;
        high = points - 1;
        while (high - low > 1) begin
            mid = (low + high) / 2;
            if (store[grid_at + mid] <= x)
                low = mid;
            else
                high = mid;
        end
        x0 = store[grid_at + low];
        x1 = store[grid_at + high];
        return store[values_at + low] + (store[values_at + high] - store[values_at + low]) * (x - x0) / (x1 - x0);
    endfunction

    // The file's frequency for a band and VCTRL, with no scale applied
    function automatic real table_frequency(input int band_index, input real volts);
        return interpolate(volts, vctrl_grid_at, band_at[band_index], vctrl_points);
    endfunction

    function automatic real ring_frequency(input real v);
        real table_value;
        real f;
        int  b;
        if (!bias_q)
            return 0.0;
        b = band_q;
        table_value = interpolate(v, vctrl_grid_at, band_at[b], vctrl_points);
        f = (band_mid[b] + gain_scale_q * (table_value - band_mid[b])) * band_scale_q[b] * freq_scale_q;
        return f > STOPPED_HZ ? f : 0.0;
    endfunction

    // Main pump current of one side at TRIM, piecewise linear through the TRIM 0, 17 and 63
    // tables. A straight line from 0 to 63 misses TRIM 17 by up to a quarter near the window
    // edges, where the wide DAC setting runs out of headroom first.
    function automatic real trim_current(input real v, input int at00, input int at17, input int at63);
        real low;
        real high;
        if (trim_q <= 17) begin
            low  = interpolate(v, pump_grid_at, at00, pump_points);
            high = interpolate(v, pump_grid_at, at17, pump_points);
            return low + (high - low) * trim_q / 17.0;
        end
        low  = interpolate(v, pump_grid_at, at17, pump_points);
        high = interpolate(v, pump_grid_at, at63, pump_points);
        return low + (high - low) * (trim_q - 17) / 46.0;
    endfunction

    // A source pushing past its own rail has no headroom left, so it gives no current there
    function automatic real main_current(input real v);
        real up;
        real dn;
        if (!bias_q)
            return 0.0;
        up = 0.0;
        dn = 0.0;
        if (up_q && v < vdd)
            up = trim_current(v, up00_at, up17_at, up63_at);
        if (dn_q && v > 0.0)
            dn = trim_current(v, dn00_at, dn17_at, dn63_at);
        return (up - dn) * pump_scale_q;
    endfunction

    function automatic real coarse_current(input real v);
        real i;
        if (!bias_q)
            return 0.0;
        i = 0.0;
        if (up2_q && v < vdd)
            i = i + interpolate(v, vint_grid_at, up2_at, vint_points);
        if (dn2_q && v > 0.0)
            i = i - interpolate(v, vint_grid_at, dn2_at, vint_points);
        return i * coarse_scale_q;
    endfunction

    // ------------------------------------------------------------------
    // Filter and phase

    // Filter state h seconds on with both pump currents held: the total charge ramps and the
    // difference VCTRL - VINT relaxes with tau = R C1 C2 / (C1 + C2). The result lands in
    // drift_vctrl and drift_vint.
    real drift_vctrl;
    real drift_vint;

    function automatic void drift(input real h, input real i_main, input real i_coarse,
                                  input real vc0, input real vi0);
        real tau;
        real a;
        real d;
        real charge;
        if (preset_q) begin
            drift_vctrl = vmid;
            drift_vint  = vmid;
            return;
        end
        tau    = r * c1 * c2 / (c1 + c2);
        a      = i_main / c2 - i_coarse / c1;
        d      = a * tau + (vc0 - vi0 - a * tau) * $exp(-h / tau);
        charge = c2 * vc0 + c1 * vi0 + (i_main + i_coarse) * h;
        drift_vctrl = (charge + c1 * d) / (c1 + c2);
        drift_vint  = (charge - c2 * d) / (c1 + c2);
    endfunction

    // Longest step over which the pump currents may be held
    function automatic real step_limit(input real i_main, input real i_coarse);
        real limit;
        limit = MAX_STEP;
        if (i_main != 0.0 && RAIL_STEP * c2 / $abs(i_main) < limit)
            limit = RAIL_STEP * c2 / $abs(i_main);
        if (i_coarse != 0.0 && RAIL_STEP * c1 / $abs(i_coarse) < limit)
            limit = RAIL_STEP * c1 / $abs(i_coarse);
        return limit;
    endfunction

    // Ring cycles over h seconds from the present state, by Simpson's rule
    function automatic real cycles_over(input real h, input real i_main, input real i_coarse);
        real f_half;
        drift(h / 2.0, i_main, i_coarse, vctrl, vint);
        f_half = ring_frequency(drift_vctrl);
        drift(h, i_main, i_coarse, vctrl, vint);
        return h / 6.0 * (ring_frequency(vctrl) + 4.0 * f_half + ring_frequency(drift_vctrl));
    endfunction

    function automatic real now_s();
        return $realtime * 1.0e-9;
    endfunction

    // Bring filter and phase from t_last to now
    function automatic void advance();
        real t;
        real h;
        real i_main;
        real i_coarse;
        if (!loaded)
            return;
        t = now_s();

        // A testbench write to vctrl or vint counts from the last event
        while (t_last < t) begin
            i_main   = main_current(vctrl);
            i_coarse = coarse_current(vint);
            h        = t - t_last;
            if (h > step_limit(i_main, i_coarse))
                h = step_limit(i_main, i_coarse);
            phase = phase + cycles_over(h, i_main, i_coarse);
            drift(h, i_main, i_coarse, vctrl, vint);
            vctrl  = drift_vctrl;
            vint   = drift_vint;
            t_last = t_last + h;
            check_rails();
        end
        if (preset_q) begin
            vctrl = vmid;
            vint  = vmid;
        end
        t_last        = t;
        vctrl_written = vctrl;
        vint_written  = vint;
        frequency     = ring_frequency(vctrl);
        window_flags();
    endfunction

    function automatic void window_flags();
        vctrl_high = bias_q && pfd_en_q && vctrl > vwin_high;
        vctrl_low  = bias_q && pfd_en_q && vctrl < vwin_low;
    endfunction

    function automatic void check_rails();
        bit outside;
        outside = vctrl < -RAIL_MARGIN || vctrl > vdd + RAIL_MARGIN || vint < -RAIL_MARGIN || vint > vdd + RAIL_MARGIN;
        if (outside && !outside_rails)
            assertion($sformatf("control voltage outside the rails (VCTRL %.4f V, VINT %.4f V)", vctrl, vint));
        outside_rails = outside;
    endfunction

    function automatic void assertion(input string what);
        assertions++;
        $display("ASSERTION %s at %.6f ns", what, $realtime);
    endfunction

    function automatic void reschedule();
        wake = 1'b1;
    endfunction

    // ------------------------------------------------------------------
    // Public tasks

    // Refresh vctrl, vint, frequency and phase to the present time
    function automatic void update();
        advance();
    endfunction

    function automatic void set_voltages(input real vc, input real vi);
        advance();
        vctrl         = vc;
        vint          = vi;
        vctrl_written = vc;
        vint_written  = vi;
        frequency     = ring_frequency(vctrl);
        window_flags();
        reschedule();
    endfunction

    function automatic void set_phase(input real cycles);
        advance();
        phase = cycles;
        next_rise = $floor(cycles) + 1.0;
        reschedule();
    endfunction

    // Positive seconds make the ring late. A negative kick can pass several rising edges,
    // which then come out together at once.
    function automatic void phase_kick(input real seconds);
        advance();
        phase = phase - seconds * frequency;
        if (phase < next_rise - 1.0)
            next_rise = $floor(phase) + 1.0;
        reschedule();
    endfunction

    // ------------------------------------------------------------------
    // Ring edges, divider and prescaler

    // Above its limit a stage misses every other input edge
    task automatic ring_rise();
        bit above;
        bit drop;
        ring_edges++;

        // Prescaler
        above = frequency > prescaler_fmax;
        drop  = above && !prescaler_dropped_last;
        prescaler_dropped_last = drop;
        if (drop) begin
            prescaler_dropped++;
            prescaler_kept_above = 1'b0;
        end else begin
            if (above && prescaler_kept_above)
                assertion($sformatf("prescaler took two edges in a row at %.4g GHz", frequency * 1.0e-9));
            prescaler_kept_above = above;
            prescaler_count++;
            if (prescaler_count == 4) begin
                prescaler_count = 0;
                clk8 = ~clk8;
                if (clk8)
                    clk8_edges++;
            end
        end

        // Divider
        if (div_rst_q)
            return;
        above = frequency > div_fmax;
        drop  = above && !div_dropped_last;
        div_dropped_last = drop;
        if (drop) begin
            div_dropped++;
            div_kept_above = 1'b0;
            return;
        end
        if (above && div_kept_above)
            assertion($sformatf("divider took two edges in a row at %.4g GHz", frequency * 1.0e-9));
        div_kept_above = above;

        div_count++;
        if (div_count == div_target) begin
            div_count      = 0;
            div_target     = 16 + p_q;
            div_high_count = 0;
            div <= #(div_delay * 1.0e9) 1'b1;
        end else begin
            div_high_count++;
            if (div_high_count == (16 + p_q) / 2)
                div <= #(div_delay * 1.0e9) 1'b0;
        end
    endtask

    // Time to the next rising edge from the present state, or -1 when none comes within h_max
    // Rising edges up to the next one that moves an output. Near a speed limit every edge
    // counts, because the drop pattern is decided edge by edge.
    function automatic int quiet_stride();
        int s;
        int n;
        if (frequency > 0.8 * div_fmax || frequency > 0.8 * prescaler_fmax)
            return 1;
        s = 4 - prescaler_count;
        if (!div_rst_q) begin
            n = 16 + p_q;
            if (div_target - div_count < s)
                s = div_target - div_count;
            if (div_high_count < n / 2 && n / 2 - div_high_count < s)
                s = n / 2 - div_high_count;
        end
        return s < 1 ? 1 : s;
    endfunction

    function automatic real time_to_rise(input real target, input real h_max, input real i_main,
                                         input real i_coarse);
        real remaining;
        real h;
        real f_end;
        real correction;
        remaining = target - phase;
        if (frequency <= 0.0)
            return -1.0;
        h = remaining / frequency;
        if (h > 0.5 * h_max && cycles_over(h_max, i_main, i_coarse) < remaining)
            return -1.0;
        if (h > h_max)
            h = h_max;

        // Newton on the Simpson integral, to well under a femtosecond
        for (int k = 0; k < 8; k++) begin
            drift(h, i_main, i_coarse, vctrl, vint);
            f_end = ring_frequency(drift_vctrl);
            if (f_end <= 0.0)
                break;
            correction = (cycles_over(h, i_main, i_coarse) - remaining) / f_end;
            h = h - correction;
            if (h > h_max)
                h = h_max;
            if (h < 0.0)
                h = 0.0;
            if ($abs(correction) < 1.0e-19)
                break;
        end
        return h;
    endfunction

    initial begin
        real h_max;
        real h;
        real wait_s;
        bit  rise_due;
        int  stride;

        for (int b = 0; b < 16; b++) begin
            band_scale[b]   = 1.0;
            band_scale_q[b] = 1.0;
        end
        clk8 = 1'b0;
        phok = 1'b0;
        div  = 1'b0;
        vctrl_high = 1'b0;
        vctrl_low  = 1'b0;
        read_params();
        vctrl         = vmid;
        vint          = vmid;
        vctrl_written = vmid;
        vint_written  = vmid;
        t_last        = now_s();
        apply_inputs();

        forever begin
            catch_up();

            stride   = quiet_stride();
            h_max    = step_limit(main_current(vctrl), coarse_current(vint));
            h        = time_to_rise(next_rise + stride - 1, h_max, main_current(vctrl), coarse_current(vint));
            rise_due = h >= 0.0;
            wait_s   = rise_due ? h : h_max;
            wake     = 1'b0;
            fork
                #(wait_s * 1.0e9);
                wait (wake);
            join_any
            disable fork;
            advance();

            // The timer may land a few femtoseconds short of the edge
            if (rise_due && !wake)
                repeat (stride) begin
                    next_rise = next_rise + 1.0;
                    ring_rise();
                end
        end
    end

    // ------------------------------------------------------------------
    // Inputs and scales

    function automatic void apply_inputs();
        bit div_rst_now;
        band_q   = $isunknown(band) ? 4'd0 : band;
        trim_q   = $isunknown(trim) ? 6'd0 : trim;
        p_q      = $isunknown(p) ? 4'd0 : p;
        up2_q    = up2 === 1'b1;
        dn2_q    = dn2 === 1'b1;
        pfd_en_q = pfd_en === 1'b1;
        bias_q   = bias_en === 1'b1;
        if (preset === 1'b1 && !preset_q) begin
            vctrl = vmid;
            vint  = vmid;
        end
        preset_q = preset === 1'b1;
        if (!pfd_en_q) begin
            up_q = 1'b0;
            dn_q = 1'b0;
        end

        div_rst_now = div_rst !== 1'b0;
        if (div_rst_now && !div_rst_q) begin
            div = 1'b0;
            div_count = 0;
        end
        if (!div_rst_now && div_rst_q) begin
            div_count        = 0;
            div_target       = div_restart_edges;
            div_high_count   = 0;
            div_dropped_last = 1'b0;
            div_kept_above   = 1'b0;
        end
        div_rst_q = div_rst_now;
        frequency = ring_frequency(vctrl);
        vctrl_written = vctrl;
        vint_written  = vint;
        window_flags();
    endfunction

    // Edges passed since the last wake are counted under the inputs they met
    task automatic catch_up();
        advance();
        while (phase >= next_rise) begin
            next_rise = next_rise + 1.0;
            ring_rise();
        end
    endtask

    always @(band or trim or p or up2 or dn2 or pfd_en or preset or div_rst or bias_en)
        if (loaded) begin
            catch_up();
            apply_inputs();
            reschedule();
        end

    always @(freq_scale or gain_scale or pump_scale or coarse_scale)
        if (loaded) begin
            catch_up();
            freq_scale_q   = freq_scale;
            gain_scale_q   = gain_scale;
            pump_scale_q   = pump_scale;
            coarse_scale_q = coarse_scale;
            frequency      = ring_frequency(vctrl);
            reschedule();
        end

    for (genvar b = 0; b < 16; b++) begin : band_watch
        always @(band_scale[b])
            if (loaded) begin
                catch_up();
                band_scale_q[b] = band_scale[b];
                frequency       = ring_frequency(vctrl);
                reschedule();
            end
    end

    // A write from outside takes effect now
    always @(vctrl or vint)
        if (loaded && (vctrl != vctrl_written || vint != vint_written)) begin
            real vc;
            real vi;
            vc    = vctrl;
            vi    = vint;
            vctrl = vctrl_written;
            vint  = vint_written;
            set_voltages(vc, vi);
        end

    // ------------------------------------------------------------------
    // Phase-frequency detector

    event pfd_reset_start;

    function automatic void pfd_check();
        if (up_q && dn_q && !reset_pending) begin
            reset_pending = 1'b1;
            -> pfd_reset_start;
        end
    endfunction

    always @(pfd_reset_start) begin
        #(pfd_reset * 1.0e9);
        advance();
        up_q          = 1'b0;
        dn_q          = 1'b0;
        reset_pending = 1'b0;
        reschedule();
    end

    always @(posedge ref_clk)
        if (loaded) begin
            advance();
            last_ref = now_s();
            if (pfd_en_q && !reset_pending)
                up_q = 1'b1;
            pfd_check();
            reschedule();
        end

    always @(posedge div)
        if (loaded) begin
            advance();
            last_div = now_s();
            div_edges++;
            if (pfd_en_q && !reset_pending && !div_rst_q)
                dn_q = 1'b1;
            pfd_check();
            reschedule();
        end

    // PHOK settles well before the REF falling edge that samples it, even in a cycle
    // shortened by a reference step
    always @(posedge ref_clk) begin
        #(PHOK_DELAY);
        if (phok_forced)
            phok = phok_value;
        else
            phok = pfd_en_q && last_div >= 0.0 && $abs(last_div - last_ref) < phok_window;
    end

endmodule
