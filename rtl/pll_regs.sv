`timescale 1ns/1ps

// APB3 register block on PCLK. Every access completes in its first access
// cycle (PREADY is tied high), so a stopped reference never stalls the bus.
// A DIV write outside 16..24, a THRESH write whose recalibration tolerance is
// not at least two counts above the lock tolerance, or an access to an unmapped
// offset, is answered with PSLVERR and changes nothing. Status arrives already synchronised. The
// configuration and the crossing toggles reset from the PLL's reset only, and
// a bus reset just holds the interface idle, so it never retunes a running loop.
module pll_regs #(
    parameter logic [4:0]  DIV_RESET    = 5'd20,
    parameter logic [13:0] FORCE_RESET  = 14'd0,
    parameter logic [15:0] THRESH_RESET = 16'h0831
) (
    input  logic        pclk,
    input  logic        rst_n,
    input  logic        bus_rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // Configuration
    output logic        enable,
    output logic        recal_toggle,
    output logic        lol_clear_toggle,
    output logic        stepped_clear_toggle,
    output logic [4:0]  n,
    output logic [13:0] force_word,
    output logic [15:0] thresholds,

    // Status
    input  logic        lock,
    input  logic        lol,
    input  logic        cal_fail,
    input  logic        ref_stop,
    input  logic        freq_valid,
    input  logic        out_of_range,
    input  logic        trim_clamped,
    input  logic        band_limit,
    input  logic [3:0]  band_steps,
    input  logic        stepped,
    input  logic [3:0]  state_code,
    input  logic [3:0]  band,
    input  logic [5:0]  trim,
    input  logic [3:0]  p,
    input  logic [11:0] gain,
    input  logic [11:0] freq_count
);

    localparam logic [5:0] CTRL   = 6'h00;
    localparam logic [5:0] DIV    = 6'h01;
    localparam logic [5:0] FORCE  = 6'h02;
    localparam logic [5:0] STATUS = 6'h03;
    localparam logic [5:0] CODES  = 6'h04;
    localparam logic [5:0] FREQ   = 6'h05;
    localparam logic [5:0] THRESH = 6'h06;

    logic [5:0] index;
    logic       access;
    logic       mapped;
    logic       div_bad;
    logic       thresh_bad;

    assign index   = paddr[7:2];
    assign access  = bus_rst_n && psel && penable;
    assign mapped  = index <= THRESH;
    assign div_bad = pwrite && index == DIV && (pwdata[31:0] < 32'd16 || pwdata[31:0] > 32'd24);

    // A window within the lock tolerance must never also count as off by the
    // recalibration tolerance, with a half-count of reading noise between them,
    // or the loop hands off and recalibrates forever
    assign thresh_bad = pwrite && index == THRESH && {1'b0, pwdata[7:4]} <= {1'b0, pwdata[3:0]} + 5'd1;

    assign pready  = 1'b1;
    assign pslverr = access && (!mapped || div_bad || thresh_bad);

    // Writes
    always_ff @(posedge pclk or negedge rst_n)
        if (!rst_n) begin
            enable               <= 1'b1;
            recal_toggle         <= 1'b0;
            lol_clear_toggle     <= 1'b0;
            stepped_clear_toggle <= 1'b0;
            n                    <= DIV_RESET;
            force_word           <= FORCE_RESET;
            thresholds           <= THRESH_RESET;
        end else if (access && pwrite && !pslverr) begin
            case (index)
                CTRL: begin
                    enable <= pwdata[0];
                    if (pwdata[1])
                        recal_toggle <= !recal_toggle;
                end
                DIV:    n          <= pwdata[4:0];
                FORCE:  force_word <= pwdata[13:0];
                STATUS: begin
                    if (pwdata[1])
                        lol_clear_toggle <= !lol_clear_toggle;
                    if (pwdata[16])
                        stepped_clear_toggle <= !stepped_clear_toggle;
                end
                THRESH: thresholds <= pwdata[15:0];
                default: ;
            endcase
        end

    // Reads
    always_comb begin
        prdata = '0;
        if (bus_rst_n && psel && !pwrite)
            case (index)
                CTRL:   prdata[0]     = enable;
                DIV:    prdata[4:0]   = n;
                FORCE:  prdata[13:0]  = force_word;
                STATUS: prdata[16:0]  = {stepped, band_steps, state_code, band_limit, trim_clamped,
                                         out_of_range, freq_valid, ref_stop, cal_fail, lol, lock};
                CODES:  prdata        = {gain, p, 2'b00, trim, 4'b0000, band};
                FREQ:   prdata[17:0]  = {out_of_range, freq_valid, 4'b0000, freq_count};
                THRESH: prdata[15:0]  = thresholds;
                default: ;
            endcase
    end

endmodule
