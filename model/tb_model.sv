`timescale 1ns/1fs

// Model testbench: pll_ctrl around the real-number loop, or the loop alone from a given state
module tb_model;

    localparam real REF_OFFSET = 1.0;
    localparam real REF_PERIOD = 4.0;
    localparam real LOCK_BAND  = 10.0e-12;
    localparam int  LOCK_CYCLES = 16;
    localparam int  TAIL_CYCLES = 48;
    localparam int  RATIOS = 9;

    // Run settings
    string scenario;
    int    ratio       = 20;
    bit    relock      = 1'b0;
    bit    monitor     = 1'b0;
    real   step_size   = 2.0;
    real   limit_us    = 12.0;
    int    start_band  = 8;
    int    start_trim  = 17;
    real   start_vctrl = 0.35;
    real   start_vint  = 0.35;
    real   ref_step    = 0.0;
    int    step_cycle  = -1;
    int    align_cycle = 3;
    int    cycles      = 100;
    real   phase_offset = 0.0;
    bit    align_ring  = 1'b0;
    real   drift_pct   = 0.0;
    real   drift_us    = 20.0;
    bit    no_step     = 1'b0;

    bit    direct;
    int    sel;
    bit    logic_on = 1'b0;
    bit    recording = 1'b0;
    bit    record_done = 1'b0;
    int    tb_assertions = 0;

    // ------------------------------------------------------------------
    // Reference with steps from a given cycle on

    logic ref_clk = 1'b0;
    int   ref_count = 0;
    real  step_at_cycle [$];
    int   step_cycles [$];
    real  ref_times [$];
    real  ref_phases [$];
    real  div_times [$];

    function automatic real ref_edge(input int k);
        real t;
        t = REF_OFFSET + k * REF_PERIOD;
        foreach (step_cycles[i])
            if (k >= step_cycles[i])
                t = t + step_at_cycle[i];
        return t;
    endfunction

    // Delay the reference by ns from the next edge on
    task automatic reference_step(input real ns);
        step_cycles.push_back(ref_count);
        step_at_cycle.push_back(ns);
        $display("@ STEP %.6f %.6e", ref_edge(ref_count), ns * 1.0e-9);
    endtask

    initial begin
        real high;
        #(REF_OFFSET);
        forever begin
            ref_clk = 1'b1;
            ref_count++;
            high = (ref_edge(ref_count) - $realtime) / 2.0;
            if (high > REF_PERIOD / 2.0)
                high = REF_PERIOD / 2.0;
            #(high);
            ref_clk = 1'b0;
            #(ref_edge(ref_count) - $realtime);
        end
    end

    // ------------------------------------------------------------------
    // Logic, one instance per ratio, only the selected one clocked

    logic pclk = 1'b0;
    always #5 pclk = ~pclk;

    logic        rst_n = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;

    wire         clk8;
    wire         phok;
    wire         div;
    wire         vctrl_high;
    wire         vctrl_low;

    wire [RATIOS*4-1:0]  band_bus;
    wire [RATIOS*6-1:0]  trim_bus;
    wire [RATIOS*4-1:0]  p_bus;
    wire [RATIOS-1:0]    up2_bus;
    wire [RATIOS-1:0]    dn2_bus;
    wire [RATIOS-1:0]    pfd_en_bus;
    wire [RATIOS-1:0]    preset_bus;
    wire [RATIOS-1:0]    div_rst_bus;
    wire [RATIOS-1:0]    bias_en_bus;
    wire [RATIOS-1:0]    lock_bus;
    wire [RATIOS-1:0]    cal_fail_bus;
    wire [RATIOS-1:0]    freq_valid_bus;
    wire [RATIOS*12-1:0] freq_count_bus;
    wire [RATIOS*12-1:0] freq_target_bus;
    wire [RATIOS*32-1:0] prdata_bus;

    for (genvar k = 0; k < RATIOS; k++) begin : ratio_logic
        wire on = logic_on && sel == k;
        wire [31:0] prdata;
        wire pready;
        wire pslverr;
        wire lol;
        wire ref_stop;

        pll_ctrl #(.DIV_RESET(5'(16 + k))) dut (
            .ref_clk(ref_clk & on), .clk8(clk8 & on), .pclk(pclk & on),
            .rst_n(rst_n & on), .presetn(rst_n & on),
            .psel(psel & on), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
            .prdata(prdata), .pready(pready), .pslverr(pslverr),
            .phok(phok), .vctrl_high(vctrl_high), .vctrl_low(vctrl_low),
            .band(band_bus[k*4 +: 4]), .trim(trim_bus[k*6 +: 6]), .p(p_bus[k*4 +: 4]),
            .up2(up2_bus[k]), .dn2(dn2_bus[k]), .pfd_en(pfd_en_bus[k]), .preset(preset_bus[k]),
            .div_rst(div_rst_bus[k]), .bias_en(bias_en_bus[k]),
            .lock(lock_bus[k]), .lol(lol), .cal_fail(cal_fail_bus[k]), .ref_stop(ref_stop)
        );

        assign prdata_bus[k*32 +: 32]      = prdata;
        assign freq_valid_bus[k]           = dut.freq_valid;
        assign freq_count_bus[k*12 +: 12]  = dut.freq_count;
        assign freq_target_bus[k*12 +: 12] = dut.monitor.target;
    end

    wire [RATIOS*9-1:0] monitor_timer_bus;
    for (genvar k = 0; k < RATIOS; k++) begin : timer_tap
        assign monitor_timer_bus[k*9 +: 9] = ratio_logic[k].dut.monitor.timer;
    end
    wire [8:0] monitor_timer = monitor_timer_bus[sel*9 +: 9];

    wire [RATIOS-1:0] track_bus;
    for (genvar k = 0; k < RATIOS; k++) begin : track_tap
        assign track_bus[k] = ratio_logic[k].dut.track;
    end
    wire tracking = track_bus[sel];

    // Direct drive of the loop, for starts from a given state
    logic [3:0] d_band = '0;
    logic [5:0] d_trim = '0;
    logic [3:0] d_p = '0;
    logic       d_pfd_en = 1'b0;
    logic       d_div_rst = 1'b1;
    logic       d_bias_en = 1'b0;

    wire [3:0]  band    = direct ? d_band    : band_bus[sel*4 +: 4];
    wire [5:0]  trim    = direct ? d_trim    : trim_bus[sel*6 +: 6];
    wire [3:0]  p       = direct ? d_p       : p_bus[sel*4 +: 4];
    wire        up2     = direct ? 1'b0      : up2_bus[sel];
    wire        dn2     = direct ? 1'b0      : dn2_bus[sel];
    wire        pfd_en  = direct ? d_pfd_en  : pfd_en_bus[sel];
    wire        preset  = direct ? 1'b0      : preset_bus[sel];
    wire        div_rst = direct ? d_div_rst : div_rst_bus[sel];
    wire        bias_en = direct ? d_bias_en : bias_en_bus[sel];
    wire        lock     = !direct && lock_bus[sel];
    wire        cal_fail = !direct && cal_fail_bus[sel];
    wire        freq_valid = !direct && freq_valid_bus[sel];
    wire [11:0] freq_count  = freq_count_bus[sel*12 +: 12];
    wire [11:0] freq_target = freq_target_bus[sel*12 +: 12];
    wire [31:0] prdata = prdata_bus[sel*32 +: 32];

    pll_model model (
        .ref_clk(ref_clk), .band(band), .trim(trim), .p(p), .up2(up2), .dn2(dn2),
        .pfd_en(pfd_en), .preset(preset), .div_rst(div_rst), .bias_en(bias_en),
        .clk8(clk8), .phok(phok), .div(div), .vctrl_high(vctrl_high), .vctrl_low(vctrl_low)
    );

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(posedge pclk);
        psel   <= 1'b1;
        pwrite <= 1'b1;
        paddr  <= address;
        pwdata <= data;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        psel    <= 1'b0;
        penable <= 1'b0;
        pwrite  <= 1'b0;
    endtask

    // ------------------------------------------------------------------
    // Edge record and the run-time lock check

    real errors [$];
    bit  lock_seen = 1'b0;

    always @(posedge ref_clk) begin
        model.update();
        ref_times.push_back($realtime);
        ref_phases.push_back(model.phase);
        if (recording)
            $display("@ REF %.6f", $realtime);
    end

    always @(posedge div) begin
        div_times.push_back($realtime);
        if (recording)
            $display("@ DIV %.6f", $realtime);
    end

    // Error of each REF edge to its nearest DIV edge, taken half a period later
    always @(posedge ref_clk) begin
        real t_ref;
        real best;
        t_ref = $realtime;
        #(REF_PERIOD / 2.0 - 0.01);
        best = 1.0e9;
        for (int i = div_times.size() - 1; i >= 0 && i >= div_times.size() - 3; i--)
            if ($abs(div_times[i] - t_ref) < $abs(best))
                best = div_times[i] - t_ref;
        errors.push_back(best * 1.0e-9);
    end

    // At LOCK the last 16 errors must lie within 10 ps of their own mean. This is weaker than
    // the definition against the final settled value, which the bench checks from the record.
    always @(posedge lock) begin
        real mean;
        real worst;
        $display("@ LOCK %.6f", $realtime);
        lock_seen = 1'b1;
        if (errors.size() < LOCK_CYCLES)
            tb_fail("LOCK with fewer than 16 phase errors recorded");
        else begin
            mean = 0.0;
            for (int i = errors.size() - LOCK_CYCLES; i < errors.size(); i++)
                mean = mean + errors[i] / LOCK_CYCLES;
            worst = 0.0;
            for (int i = errors.size() - LOCK_CYCLES; i < errors.size(); i++)
                if ($abs(errors[i] - mean) > worst)
                    worst = $abs(errors[i] - mean);
            if (worst > LOCK_BAND)
                tb_fail($sformatf("LOCK with the phase error %.2f ps from its 16-cycle mean", worst * 1.0e12));
        end
    end

    always @(negedge lock)
        if (lock_seen)
            $display("@ UNLOCK %.6f", $realtime);

    always @(posedge cal_fail)
        $display("@ CALFAIL %.6f", $realtime);

    // Band steps in tracking and the VCTRL range after the first LOCK, for the drift run
    real vctrl_min = 1.0e9;
    real vctrl_max = -1.0e9;
    real locked_min = 1.0e9;
    real locked_max = -1.0e9;
    bit  drift_done = 1'b0;

    always @(band)
        if (lock_seen && !direct && tracking)
            $display("@ BAND %.6f %0d", $realtime, band);

    always @(ref_clk)
        if (lock_seen && !direct && drift_pct != 0.0 && !drift_done) begin
            model.update();
            if (model.vctrl < vctrl_min) vctrl_min = model.vctrl;
            if (model.vctrl > vctrl_max) vctrl_max = model.vctrl;
            if (lock && model.vctrl < locked_min) locked_min = model.vctrl;
            if (lock && model.vctrl > locked_max) locked_max = model.vctrl;
        end

    // The record starts on the hand-off edge itself, ahead of the first DIV edge
    always @(posedge pfd_en)
        if (!direct && ref_count > 0) begin
            $display("@ HANDOFF %.6f %0d %0d", $realtime, band, trim);
            if (!record_done)
                recording = 1'b1;
        end

    function automatic void tb_fail(input string what);
        tb_assertions++;
        $display("ASSERTION %s at %.6f ns", what, $realtime);
    endfunction

    // ------------------------------------------------------------------
    // Readout against the model's mean frequency over the same 256 cycles

    // The count at edge E holds the Gray samples taken at edges E - 259 and E - 3
    localparam int READ_LAG = 3;
    localparam int WINDOW   = 256;

    task automatic readout(input string label);
        int  e;
        int  first;
        int  last;
        real f_read;
        real f_model;
        @(posedge ref_clk);
        while (!(freq_valid && monitor_timer == 0))
            @(posedge ref_clk);
        e = ref_count;
        #0.1;
        last  = e - 1 - READ_LAG;
        first = last - WINDOW;
        f_model = (ref_phases[last] - ref_phases[first]) / ((ref_times[last] - ref_times[first]) * 1.0e-9);
        f_read  = real'(freq_count) / real'(freq_target) * (16 + sel) / (REF_PERIOD * 1.0e-9);
        $display("@ FREQ %.6f %0d %.9e %.9e %s", $realtime, freq_count, f_read, f_model, label);
    endtask


    // ------------------------------------------------------------------
    // Scenarios

    task automatic wait_cycles(input int n);
        repeat (n) @(posedge ref_clk);
    endtask

    task automatic wait_lock(input real limit_ns, output bit locked);
        real deadline;
        deadline = $realtime + limit_ns;
        locked = 1'b0;
        while ($realtime < deadline && !cal_fail) begin
            @(posedge ref_clk);
            if (lock) begin
                locked = 1'b1;
                return;
            end
        end
    endtask

    task automatic stop_recording();
        if (recording)
            $display("@ STOP %.6f", $realtime);
        recording   = 1'b0;
        record_done = 1'b1;
    endtask

    task automatic print_state(input string label);
        model.update();
        $display("@ STATE %.6f %s %0d %0d %.6f %.6f %.6e", $realtime, label, band, trim, model.vctrl,
                 model.vint, model.frequency);
    endtask

    task automatic cold();
        bit locked;
        real deadline;

        // Reset falls after time 0, so every asynchronous reset sees an edge
        logic_on = 1'b1;
        #0.5;
        rst_n = 1'b0;
        #9.0;
        rst_n = 1'b1;
        $display("@ RESET %.6f", $realtime);

        // Calibration
        deadline = $realtime + limit_us * 1.0e3;
        while (!pfd_en && !cal_fail && $realtime < deadline)
            @(posedge ref_clk);
        if (!pfd_en) begin
            print_state("failed");
            return;
        end
        wait_lock(3000.0, locked);
        if (!locked) begin
            stop_recording();
            print_state("unlocked");
            return;
        end
        wait_cycles(TAIL_CYCLES);
        print_state("locked");

        if (drift_pct != 0.0) begin
            drift();
            return;
        end

        // Relock with codes kept, late reference first
        if (relock) begin
            relock_step(step_size);
            relock_step(-step_size);
        end
        stop_recording();

        if (monitor)
            monitor_sweep();
    endtask

    // The ring's frequency ramped by drift_pct over drift_us with the codes kept, then held
    task automatic drift();
        int  steps;
        real from;
        real to;
        stop_recording();
        if (no_step)
            apb_write(8'h08, 32'h8);
        steps = int'(drift_us * 1.0e3 / REF_PERIOD);
        from  = model.freq_scale;
        to    = from * (1.0 + drift_pct / 100.0);
        $display("@ DRIFT %.6f %.6f %.6f", $realtime, $realtime + steps * REF_PERIOD, to / from);
        for (int i = 1; i <= steps; i++) begin
            @(posedge ref_clk);
            model.freq_scale = from + (to - from) * i / steps;
        end
        wait_cycles(500);
        drift_done = 1'b1;
        $display("@ VRANGE %.6f %.6f %.6f %.6f", vctrl_min, vctrl_max, locked_min, locked_max);
        print_state("drifted");
    endtask

    task automatic relock_step(input real ns);
        bit locked;
        reference_step(ns);
        wait_cycles(2);
        wait_lock(2000.0, locked);
        if (!locked)
            print_state("unlocked");
        else begin
            wait_cycles(TAIL_CYCLES);
            print_state("relocked");
        end
    endtask

    // With recalibration off and both pumps idle, the ring is moved off 32N and read back
    task automatic monitor_sweep();
        real scales [4] = '{1.0, 0.97, 1.02, 1.045};
        apb_write(8'h08, 32'h4);
        readout("locked");
        readout("locked");
        model.pump_scale   = 0.0;
        model.coarse_scale = 0.0;
        for (int i = 1; i < 4; i++) begin
            model.freq_scale = scales[i];
            readout($sformatf("scale_%.3f", scales[i]));
            readout($sformatf("scale_%.3f", scales[i]));
        end
        model.freq_scale = 1.0;
        model.update();
        model.set_voltages(model.vmid + 0.1, model.vmid + 0.1);
        readout("vctrl_up");
        readout("vctrl_up");
        model.set_voltages(model.vmid - 0.1, model.vmid - 0.1);
        readout("vctrl_down");
        readout("vctrl_down");
    endtask

    task automatic start();
        real t_release;
        real t_first;
        real f;
        int  n;

        n = ratio;
        d_band    = 4'(start_band);
        d_trim    = 6'(start_trim);
        d_p       = 4'(ratio - 16);
        d_bias_en = 1'b1;
        #0.001;
        model.set_voltages(start_vctrl, start_vint);
        if (step_cycle >= 0) begin
            step_cycles.push_back(step_cycle);
            step_at_cycle.push_back(ref_step * 1.0e9);
            $display("@ STEP %.6f %.6e", ref_edge(step_cycle), ref_step);
        end

        // Divider released so that its first edge meets REF edge align_cycle
        t_first = REF_OFFSET + align_cycle * REF_PERIOD + phase_offset * 1.0e9;
        f = align_ring ? model.frequency : n / (REF_PERIOD * 1.0e-9);
        t_release = t_first - ((model.div_restart_edges - 0.5) / f + model.div_delay) * 1.0e9;
        #(t_release - $realtime);
        if (align_ring) begin
            model.update();
            model.set_phase($floor(model.phase) + 0.5);
        end
        recording = 1'b1;
        d_div_rst = 1'b0;
        d_pfd_en  = 1'b1;
        $display("@ RELEASE %.6f %0d %0d", $realtime, start_band, start_trim);
        #(REF_OFFSET + cycles * REF_PERIOD + 0.5 - $realtime);
        stop_recording();
        print_state("end");
    endtask

    initial begin
        if (!$value$plusargs("scenario=%s", scenario))
            $fatal(1, "no +scenario given");
        void'($value$plusargs("ratio=%d", ratio));
        void'($value$plusargs("relock=%d", relock));
        void'($value$plusargs("monitor=%d", monitor));
        void'($value$plusargs("step_ns=%f", step_size));
        void'($value$plusargs("limit_us=%f", limit_us));
        void'($value$plusargs("band=%d", start_band));
        void'($value$plusargs("trim=%d", start_trim));
        void'($value$plusargs("vctrl=%f", start_vctrl));
        void'($value$plusargs("vint=%f", start_vint));
        void'($value$plusargs("ref_step=%f", ref_step));
        void'($value$plusargs("step_cycle=%d", step_cycle));
        void'($value$plusargs("align_cycle=%d", align_cycle));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("phase=%f", phase_offset));
        void'($value$plusargs("align_ring=%d", align_ring));
        void'($value$plusargs("drift_pct=%f", drift_pct));
        void'($value$plusargs("drift_us=%f", drift_us));
        void'($value$plusargs("no_step=%d", no_step));
        if (ratio < 16 || ratio > 24)
            $fatal(1, "ratio %0d outside 16 to 24", ratio);
        sel = ratio - 16;
        direct = scenario == "start";
        $display("@ RUN %s %0d", scenario, ratio);

        if (scenario == "cold")
            cold();
        else if (scenario == "start")
            start();
        else
            $fatal(1, "unknown scenario %s", scenario);

        $display("@ ASSERTIONS %0d", model.assertions + tb_assertions);
        $display("@ END %.6f", $realtime);
        $finish(0);
    end

endmodule
