`timescale 1ns/1ps

// Logic testbench around the behavioural loop; +case=NAME picks the scenario
module tb_pll;

    parameter int DIV_RESET   = 20;
    parameter int FORCE_RESET = 0;

    localparam logic [7:0] CTRL   = 8'h00;
    localparam logic [7:0] DIV    = 8'h04;
    localparam logic [7:0] FORCE  = 8'h08;
    localparam logic [7:0] STATUS = 8'h0C;
    localparam logic [7:0] CODES  = 8'h10;
    localparam logic [7:0] FREQ   = 8'h14;
    localparam logic [7:0] THRESH = 8'h18;

    // Clocks, reset and bus
    logic        ref_clk = 0;
    logic        pclk    = 0;
    logic        rst_n;
    logic        presetn;
    logic        psel    = 0;
    logic        penable = 0;
    logic        pwrite  = 0;
    logic [7:0]  paddr   = 0;
    logic [31:0] pwdata  = 0;
    wire  [31:0] prdata;
    wire         pready;
    wire         pslverr;

    // Loop signals
    wire       clk8;
    wire       phok;
    wire [3:0] band;
    wire [5:0] trim;
    wire [3:0] p;
    wire       up2;
    wire       dn2;
    wire       pfd_en;
    wire       preset;
    wire       div_rst;
    wire       bias_en;
    wire       lock;
    wire       lol;
    wire       cal_fail;
    wire       ref_stop;

    pll_ctrl #(.DIV_RESET(5'(DIV_RESET)), .FORCE_RESET(14'(FORCE_RESET))) dut (
        .ref_clk(ref_clk), .clk8(clk8), .pclk(pclk), .rst_n(rst_n), .presetn(presetn),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .phok(phok), .band(band), .trim(trim), .p(p), .up2(up2), .dn2(dn2), .pfd_en(pfd_en),
        .preset(preset), .div_rst(div_rst), .bias_en(bias_en),
        .lock(lock), .lol(lol), .cal_fail(cal_fail), .ref_stop(ref_stop)
    );

    loop_model model (
        .ref_clk(ref_clk), .band(band), .trim(trim), .p(p), .up2(up2), .dn2(dn2),
        .pfd_en(pfd_en), .preset(preset), .div_rst(div_rst), .bias_en(bias_en),
        .clk8(clk8), .phok(phok)
    );

    // Reference, 250 MHz, with a stop and a one-off delay
    bit  ref_run   = 1;
    int  ref_delay = 0;

    initial
        forever begin
            while (!ref_run) #1;
            #2 ref_clk = 1;
            #2 ref_clk = 0;
            if (ref_delay > 0) begin
                #(ref_delay);
                ref_delay = 0;
            end
        end

    always #5 pclk = ~pclk;

    // Reset falls at 1 ns, so every asynchronous reset sees an edge
    initial begin
        rst_n   = 1;
        presetn = 1;
        #1;
        rst_n   = 0;
        presetn = 0;
    end

    // Bookkeeping
    string case_name;
    int    errors = 0;
    int    n_value;
    int    cycles = 0;
    real   released_at = 0.0;
    int    lock_cycle = -1;
    int    handoff_cycle = -1;
    int    handoffs = 0;
    int    presets = 0;
    int    phok_run = 0;
    int    bursts[$];
    int    burst_length = 0;
    bit    burst_active = 0;
    int    clk8_edges = 0;
    bit    out_checks = 0;

    task automatic fail(input string message);
        errors++;
        $display("  error at %0.1f ns (cycle %0d): %s", $realtime, cycles, message);
    endtask

    always @(posedge ref_clk)
        if (rst_n) cycles++;

    always @(posedge clk8)
        clk8_edges++;

    // PHOK as the logic samples it, on the REF falling edge
    always @(negedge ref_clk)
        if (phok) phok_run++;
        else      phok_run = 0;

    // Lock needs 64 consecutive PHOK cycles, in every case
    always @(posedge lock) begin
        if (lock_cycle < 0) lock_cycle = cycles;
        if (phok_run < 64 && !model.phok_forced)
            fail($sformatf("LOCK after %0d consecutive PHOK cycles", phok_run));
    end

    always @(negedge div_rst)
        if (rst_n) begin
            handoffs++;
            handoff_cycle = cycles;
        end

    always @(posedge preset)
        if (rst_n) presets++;

    // Largest tracking-window error since the last clear
    int worst_window = 0;
    always @(posedge ref_clk)
        if (dut.track && dut.window_done)
            if ((dut.error < 0 ? -dut.error : dut.error) > worst_window)
                worst_window = dut.error < 0 ? -dut.error : dut.error;

    // Coarse bursts in reference cycles
    always @(posedge ref_clk) begin
        if (up2 || dn2) begin
            burst_length++;
            burst_active = 1;
        end else if (burst_active) begin
            bursts.push_back(burst_length);
            burst_length = 0;
            burst_active = 0;
        end
    end

    // No unknown output once checking starts
    wire [68:0] outputs = {band, trim, p, up2, dn2, pfd_en, preset, div_rst, bias_en,
                           lock, lol, cal_fail, ref_stop, pready, pslverr, prdata};

    always @(posedge pclk)
        if (out_checks && (^outputs) === 1'bx)
            fail($sformatf("unknown output %b", outputs));

    // APB3
    task automatic apb(input bit write, input logic [7:0] address, input logic [31:0] data,
                       output logic [31:0] read_data, output bit error);
        int waits;
        @(posedge pclk);
        #1;
        psel    = 1;
        penable = 0;
        pwrite  = write;
        paddr   = address;
        pwdata  = data;
        @(posedge pclk);
        #1;
        penable = 1;
        waits   = 0;
        #1;
        while (!pready) begin
            @(posedge pclk);
            #1;
            if (++waits > 20) begin
                fail("APB access never completed");
                break;
            end
        end
        read_data = prdata;
        error     = pslverr;
        @(posedge pclk);
        #1;
        psel    = 0;
        penable = 0;
        pwrite  = 0;
    endtask

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output bit error);
        logic [31:0] unused;
        apb(1, address, data, unused, error);
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
        bit error;
        apb(0, address, 0, data, error);
        if (error) fail($sformatf("PSLVERR on read of %h", address));
    endtask

    // Model set-up
    task automatic band_table(input real f0, input real ratio);
        for (int b = 0; b < 16; b++)
            model.f_mid[b] = f0 * (ratio ** b);
    endtask

    // Reset release and waits
    task automatic start(input bit with_ref = 1);
        ref_run = with_ref;
        #100;
        presetn = 1;
        rst_n   = 1;
        released_at = $realtime;
        out_checks  = 1;
    endtask

    task automatic wait_cycles(input int count);
        int deadline;
        deadline = cycles + count;
        while (cycles < deadline) @(posedge ref_clk);
    endtask

    task automatic wait_lock(input int limit, output bit ok);
        int deadline;
        deadline = cycles + limit;
        ok = 0;
        while (cycles < deadline && !ok) begin
            @(posedge ref_clk);
            ok = lock;
        end
    endtask

    // Count at N, TRIM against the stored gain, readout against 32N
    task automatic check_locked_codes(input int n);
        logic [31:0] codes;
        logic [31:0] freq;
        int gain;
        int expected;
        int target;
        real error_pct;
        apb_read(CODES, codes);
        gain = codes[31:20];
        if (codes[3:0] !== band) fail("CODES.BAND differs from the port");
        if (codes[19:16] !== p) fail("CODES.P differs from the port");
        if (gain < 4) fail($sformatf("gain of %0d counts", gain));
        else begin
            expected = (18 * n + gain / 2) / gain - 8;
            if (expected < 0) expected = 0;
            if (expected > 63) expected = 63;
            if (codes[13:8] != expected || trim != expected)
                fail($sformatf("TRIM %0d for gain %0d, expected %0d", trim, gain, expected));
        end
        wait_cycles(600);
        apb_read(FREQ, freq);
        target = 32 * n;
        error_pct = 100.0 * (real'(freq[11:0]) - target) / target;
        if (!freq[16]) fail("FREQ not valid in lock");
        if (error_pct > 0.5 || error_pct < -0.5)
            fail($sformatf("FREQ %0d against %0d (%.2f%%)", freq[11:0], target, error_pct));
        if (freq[17]) fail("out-of-range flag in lock");
        $display("  band %0d, gain %0d counts in 32 cycles, TRIM %0d, FREQ %0d of %0d (%.2f%%)",
                 band, gain, trim, freq[11:0], target, error_pct);
    endtask

    // Cold start to lock
    task automatic cold_start(input int n, input int expected_band);
        bit ok;
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail($sformatf("no lock at N = %0d (band %0d, cal_fail %0b)", n, band, cal_fail));
            return;
        end
        $display("  cold start at N = %0d: %0d reference cycles (%.2f us), hand-off at cycle %0d",
                 n, lock_cycle, lock_cycle * 0.004, handoff_cycle);
        if (expected_band >= 0 && band != expected_band)
            fail($sformatf("band %0d, expected %0d", band, expected_band));
        if (bursts.size() < 1 || bursts[0] != 32)
            fail($sformatf("fixed burst of %0d cycles", bursts.size() ? bursts[0] : 0));
        for (int i = 1; i < bursts.size(); i++)
            if (bursts[i] > 40) fail($sformatf("dead-beat burst of %0d cycles", bursts[i]));
        if (bursts.size() > 4) fail($sformatf("%0d bursts", bursts.size()));
        if (lock_cycle * 4.0 > 4000.0) fail("cold start over 4 us");
        check_locked_codes(n);
    endtask

    // Cases
    task automatic case_cold(input real f0, input real ratio, input int expected_band);
        band_table(f0, ratio);
        cold_start(n_value, expected_band);
        if (presets != 0) fail("recalibration during cold start");
    endtask

    task automatic case_cal_fail(input bit no_gain, input int expected_band);
        logic [31:0] status;
        bit error;
        int fail_cycle;
        int held_band;
        if (no_gain) begin
            model.kv = 0.0;
            model.kq = 0.0;
        end
        start();
        while (!cal_fail && cycles < 3000) @(posedge ref_clk);
        if (!cal_fail) begin
            fail("no CAL_FAIL");
            return;
        end
        fail_cycle = cycles;
        $display("  CAL_FAIL at cycle %0d, band %0d, %0d bursts", fail_cycle, band, bursts.size());
        if (expected_band >= 0 && band != expected_band)
            fail($sformatf("band %0d, expected %0d", band, expected_band));
        wait_cycles(500);
        if (!cal_fail || up2 || dn2 || pfd_en || !div_rst || lock)
            fail("CAL_FAIL state left the pumps or divider active");
        apb_read(STATUS, status);
        if (!status[2]) fail("STATUS.CAL_FAIL clear");

        // Software restarts it, and it fails again
        held_band = band;
        apb_write(CTRL, 32'h3, error);
        while (cal_fail && cycles < fail_cycle + 600) @(posedge ref_clk);
        if (cal_fail) fail("RECAL did not clear CAL_FAIL");
        while (!cal_fail && cycles < fail_cycle + 4000) @(posedge ref_clk);
        if (!cal_fail) fail("second calibration did not end");
    endtask

    task automatic case_within_one();
        bit ok;
        logic [31:0] codes;
        // band 5 sits 0.25% above the target, within one count
        band_table(5.0125e9 / (1.08 ** 5), 1.08);
        start();
        while (preset && cycles < 2000) @(posedge ref_clk);
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no lock");
            return;
        end
        if (band != 5) fail($sformatf("band %0d, expected 5", band));
        if (bursts.size() < 1 || bursts[0] != 32)
            fail("fixed burst not applied although the count was within one");
        for (int i = 0; i < bursts.size(); i++)
            $display("  burst %0d: %0d cycles", i, bursts[i]);
        check_locked_codes(n_value);
    endtask

    task automatic case_relock();
        bit ok;
        int held_band;
        int presets_before;
        int dropped;
        int relocked;
        logic [31:0] status;
        bit error;
        band_table(3.3e9, 1.08);
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        wait_cycles(100);
        held_band = band;
        presets_before = presets;

        // Step a few cycles before a window ends, so that two windows read it
        do @(posedge ref_clk); while (!dut.window_done);
        wait_cycles(58);
        worst_window = 0;
        ref_delay = 2;
        wait_cycles(1);
        dropped = -1;
        for (int i = 0; i < 20 && dropped < 0; i++) begin
            @(posedge ref_clk);
            if (!lock) dropped = i;
        end
        if (dropped < 0) fail("LOCK held through a 2 ns step");
        if (!lol) fail("LOL not set");
        relocked = cycles;
        wait_lock(1000, ok);
        if (!ok) fail("no relock");
        else $display("  relock from 2 ns at N = %0d: LOCK back after %0d reference cycles, windows up to %0d counts off",
                      n_value, cycles - relocked, worst_window);
        wait_cycles(500);
        if (presets != presets_before) fail("2 ns step started a recalibration");
        if (band != held_band) fail("band changed");
        if (!lock) fail("LOCK lost after relock");
        apb_read(STATUS, status);
        if (!status[1]) fail("STATUS.LOL clear before the write");
        apb_write(STATUS, 32'h2, error);
        wait_cycles(8);
        apb_read(STATUS, status);
        if (lol || status[1]) fail("LOL not cleared by the write");
    endtask

    // CTRL.ENABLE low powers the loop down, high starts it again
    task automatic case_enable_off();
        bit ok;
        bit error;
        int edges;
        band_table(3.3e9, 1.08);
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        apb_write(CTRL, 32'h0, error);
        #1;
        if (bias_en || !preset || !div_rst || pfd_en || lock) fail("ENABLE low left the loop running");
        #100;
        edges = clk8_edges;
        #400;
        if (clk8_edges != edges) fail("CLK8 running with the bias off");
        if (ref_stop) fail("REF_STOP raised while disabled");
        lock_cycle = -1;
        bursts.delete();
        apb_write(CTRL, 32'h1, error);
        #1;
        if (!bias_en) fail("BIAS_EN low after ENABLE");
        wait_lock(2000, ok);
        if (!ok) fail("no lock after ENABLE");
    endtask

    // Stuck 1.5 counts off with no pump: only the unlock timer can recalibrate
    task automatic case_stuck_off();
        bit ok;
        int first_handoff;
        int recal_cycle;
        band_table(3.3e9, 1.08);
        start();
        @(negedge div_rst);
        first_handoff = cycles;
        model.pump_scale = 0.0;
        model.freq_scale = (8.0 * n_value + 1.5) * 2.0e9 / 64.0 / model.frequency;
        while (!preset && cycles < first_handoff + 1000) @(posedge ref_clk);
        recal_cycle = cycles - first_handoff;
        model.pump_scale = 1.0;
        model.freq_scale = 1.0;
        if (!preset) begin
            fail("no recalibration while stuck off frequency");
            return;
        end
        $display("  recalibration %0d reference cycles after hand-off", recal_cycle);
        if (recal_cycle < 256 || recal_cycle > 264)
            fail("recalibration outside 256 to 264 cycles after hand-off");
        wait_lock(2000, ok);
        if (!ok) fail("no lock after recalibration");
    endtask

    task automatic case_ref_stop();
        bit ok;
        real stopped_at;
        logic [31:0] status;
        logic [31:0] freq;
        bit error;
        band_table(3.3e9, 1.08);
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        wait_cycles(300);
        @(negedge ref_clk);
        ref_run = 0;
        stopped_at = $realtime;
        wait (ref_stop);
        $display("  REF_STOP %.1f ns after the last REF edge", $realtime - stopped_at);
        if ($realtime - stopped_at > 150.0) fail("REF_STOP late");
        #0.1;
        if (lock) fail("LOCK still set with REF_STOP");
        if (!lol) fail("LOL not set by REF_STOP");
        if (up2 || dn2) fail("coarse pump active with REF stopped");
        apb_read(STATUS, status);
        if (!status[3] || status[0] || !status[1] || status[4])
            fail($sformatf("STATUS %h with REF stopped", status));
        apb_read(FREQ, freq);
        if (freq[16] || freq[17]) fail("FREQ or its range flag valid with REF stopped");
        #1000;
        ref_run = 1;
        @(posedge ref_clk);
        stopped_at = $realtime;
        wait (!ref_stop);
        $display("  REF_STOP cleared %.1f ns after the first returning REF edge", $realtime - stopped_at);
        wait_lock(3000, ok);
        if (!ok) fail("no lock after REF returned");
        if (presets < 1) fail("no recalibration after REF returned");
        if (!lol) fail("LOL not sticky");
        apb_read(FREQ, freq);
        wait_cycles(600);
        apb_read(FREQ, freq);
        if (!freq[16]) fail("FREQ not valid again");
    endtask

    task automatic case_ref_absent();
        bit ok;
        logic [31:0] status;
        int edges_in_reset;
        band_table(3.3e9, 1.08);
        ref_run = 0;
        #300;
        edges_in_reset = clk8_edges;
        if (bias_en) fail("BIAS_EN during reset");
        if (edges_in_reset != 0) fail("CLK8 running in reset");
        start(0);
        #0.01;
        if (!bias_en) fail("BIAS_EN not set at reset release");
        #50;
        if (clk8_edges < 10) fail("CLK8 not running after reset release without REF");
        wait (ref_stop);
        $display("  REF_STOP %.1f ns after reset release, with %0d CLK8 edges", $realtime - released_at, clk8_edges);
        if ($realtime - released_at > 200.0) fail("REF_STOP late");
        apb_read(STATUS, status);
        if (!status[3]) fail("STATUS.REF_STOP clear");
        if (lock || pfd_en || up2 || dn2) fail("loop active without REF");
        #1000;
        ref_run = 1;
        wait_lock(3000, ok);
        if (!ok) fail("no lock once REF started");
        else $display("  lock %0d reference cycles after REF started", cycles);
    endtask

    task automatic case_ratio_change();
        bit ok;
        bit error;
        int write_cycle;
        int presets_before;
        band_table(3.3e9, 1.08);
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end

        // Same N, no restart
        presets_before = presets;
        apb_write(DIV, 20, error);
        wait_cycles(50);
        if (presets != presets_before || !lock) fail("rewriting the same N restarted the loop");

        apb_write(DIV, 22, error);
        if (error) fail("PSLVERR on DIV = 22");
        write_cycle = cycles;
        while (!preset && cycles < write_cycle + 20) @(posedge ref_clk);
        if (!preset) fail("no restart after the DIV write");
        #0.01;
        if (p != 6) fail($sformatf("P = %0d when PRESET rose", p));
        $display("  restart %0d reference cycles after the DIV write", cycles - write_cycle);
        lock_cycle = -1;
        bursts.delete();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no lock at N = 22");
            return;
        end
        check_locked_codes(22);
    endtask

    // Directed PHOK from hand-off: 63 good cycles, one miss, then good
    task automatic case_lock_64();
        int miss_cycle;
        band_table(3.3e9, 1.08);
        start();
        @(negedge div_rst);
        model.phok_forced = 1;
        model.phok_value  = 1;
        miss_cycle = -1;
        for (int i = 0; i < 300; i++) begin
            @(posedge ref_clk);
            #0.1;
            if (lock) begin
                $display("  LOCK after %0d consecutive PHOK cycles, %0d cycles after the miss",
                         phok_run, cycles - miss_cycle);
                if (miss_cycle < 0 || phok_run < 64) fail("LOCK early");
                if (phok_run > 64) fail("LOCK late");
                break;
            end
            if (phok_run == 63 && miss_cycle < 0) begin
                model.phok_value = 0;
                miss_cycle = cycles;
            end else
                model.phok_value = 1;
        end
        if (!lock) fail("no LOCK after the forced PHOK run");
    endtask

    // Forced band and trim from reset, then forced again over the bus
    task automatic case_force_band();
        bit ok;
        bit error;
        int changes;
        logic [3:0] last_band;
        band_table(3.3e9, 1.08);
        start();
        changes = 0;
        last_band = band;
        while (!lock && cycles < 2000) begin
            @(posedge ref_clk);
            if (band != last_band) changes++;
            last_band = band;
        end
        if (!lock) begin
            fail("no lock from the forced band");
            return;
        end
        $display("  lock from forced band %0d at cycle %0d", band, lock_cycle);
        if (band != 4 || changes != 1) fail($sformatf("band %0d after %0d changes, expected 4 after one", band, changes));
        if (trim != 20) fail($sformatf("TRIM %0d, expected the forced 20", trim));

        apb_write(FORCE, 32'h0C67, error);
        apb_write(CTRL, 32'h3, error);
        while (!preset && cycles < 3000) @(posedge ref_clk);
        wait_lock(2000, ok);
        if (!ok) fail("no lock from band 6");
        if (band != 6 || trim != 12) fail($sformatf("band %0d, TRIM %0d, expected 6 and 12", band, trim));
    endtask

    task automatic case_apb_ref_stopped();
        bit ok;
        bit error;
        logic [31:0] data;
        real t;
        band_table(3.3e9, 1.08);
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        @(negedge ref_clk);
        ref_run = 0;
        wait (ref_stop);
        for (int a = 0; a <= 6; a++) begin
            t = $realtime;
            apb_read(8'(a * 4), data);
            if ($realtime - t > 40.0) fail("read stalled");
            if (a == 4 && data[3:0] !== band) fail("CODES.BAND wrong with REF stopped");
        end
        apb_write(THRESH, 32'h0000_1041, error);
        apb_read(THRESH, data);
        if (error || data[15:0] != 16'h1041) fail("THRESH write with REF stopped");
        apb_write(THRESH, 32'h0000_0831, error);
        ref_run = 1;
        wait_lock(3000, ok);
        if (!ok) fail("no lock after REF returned");
    endtask

    task automatic case_pslverr();
        bit ok;
        bit error;
        logic [31:0] data;
        int presets_before;
        int bad[5] = '{15, 25, 0, 31, 255};
        band_table(3.3e9, 1.08);
        start();
        wait_lock(2000, ok);
        if (!ok) begin
            fail("no first lock");
            return;
        end
        presets_before = presets;
        foreach (bad[i]) begin
            apb_write(DIV, bad[i], error);
            if (!error) fail($sformatf("no PSLVERR on DIV = %0d", bad[i]));
        end
        apb_read(DIV, data);
        if (data != 20) fail($sformatf("DIV reads %0d after rejected writes", data));
        wait_cycles(20);
        if (presets != presets_before || p != 4 || !lock) fail("rejected write changed the loop");
        apb(0, 8'h40, 0, data, error);
        if (!error) fail("no PSLVERR on an unmapped offset");
        apb_write(DIV, 16, error);
        if (error) fail("PSLVERR on DIV = 16");
        apb_write(DIV, 24, error);
        if (error) fail("PSLVERR on DIV = 24");
        apb_read(DIV, data);
        if (data != 24) fail("DIV = 24 not taken");
    endtask

    // Run one case
    initial begin
        if (!$value$plusargs("case=%s", case_name)) case_name = "cold_n20";
        n_value = DIV_RESET;
        fork
            begin
                // band 0 above the target, 2.4% down
                if (case_name == "cold_n16_band0")
                    case_cold(4.1e9, 1.08, 0);
                else if (case_name == "cold_n20")
                    case_cold(3.3e9, 1.08, 5);
                // strongly curved tuning, so the gain near the target is far from the burst's
                else if (case_name == "cold_n20_curved") begin
                    real kq;
                    if (!$value$plusargs("kq=%f", kq)) kq = 3.0;
                    model.kq = kq;
                    case_cold(3.3e9, 1.08, -1);
                    for (int i = 0; i < bursts.size(); i++)
                        $display("  burst %0d: %0d cycles", i, bursts[i]);
                end
                // 10% steps and 7% reach, the target 2% under band 8: band 7 can't reach it
                else if (case_name == "cold_n16_band_top" || case_name == "cold_n20_band_top"
                         || case_name == "cold_n24_band_top") begin
                    model.kv = 0.35;
                    model.kq = 0.0;
                    case_cold(1.02 * n_value * 250.0e6 / (1.10 ** 8), 1.10, 8);
                end
                // band 15 reads 187 against 192 at mid control
                else if (case_name == "cold_n24_band15")
                    case_cold(187.0 * 2.0e9 / 64.0 / (1.08 ** 15), 1.08, 15);
                // band 15 at mid control 20% under the target
                else if (case_name == "cal_fail_reach") begin
                    band_table(4.8e9 / (1.08 ** 15), 1.08);
                    case_cal_fail(0, 15);
                end
                // band 0 at mid control 35% over the target
                else if (case_name == "cal_fail_band0") begin
                    band_table(5.4e9, 1.08);
                    case_cal_fail(0, 0);
                end
                else if (case_name == "cal_fail_no_gain")
                    case_cal_fail(1, -1);
                else if (case_name == "force_band")
                    case_force_band();
                else if (case_name == "search_within_one")
                    case_within_one();
                else if (case_name == "relock_2ns" || case_name == "relock_2ns_n24")
                    case_relock();
                else if (case_name == "enable_off")
                    case_enable_off();
                else if (case_name == "stuck_off")
                    case_stuck_off();
                else if (case_name == "ref_stop")
                    case_ref_stop();
                else if (case_name == "ref_absent")
                    case_ref_absent();
                else if (case_name == "ratio_change")
                    case_ratio_change();
                else if (case_name == "lock_64")
                    case_lock_64();
                else if (case_name == "apb_ref_stopped")
                    case_apb_ref_stopped();
                else if (case_name == "pslverr_div")
                    case_pslverr();
                else
                    fail({"unknown case ", case_name});
            end
            begin
                #40000;
                fail("time-out");
            end
        join_any
        disable fork;
        if (errors == 0)
            $display("CASE %s PASS", case_name);
        else
            $display("CASE %s FAIL (%0d errors)", case_name, errors);
        $finish;
    end

endmodule
