// jetrelock_ctrl: the logic of the jetrelock clock IP (top).
//
// Clocked by the reference, clk (100 MHz). The TDC code and the bang-bang detector's up/dn
// are levels valid from about 1 ns after the later of the ref and fb edges until the next
// ref rising edge (architecture and interface conventions, "Signal conventions"). Every flop of this logic is
// clocked on the falling edge of clk, 5 ns after the compared edge: the decoder and the
// loop filter are combinational from the detector pins to the code registers, so the
// sample is taken and the codes are updated on that same falling edge (half a reference
// cycle of loop delay, plus clock-to-output). fbclk is not used by this version (it is kept
// for the band search's frequency count).
//
// Reset (rst_n low, asynchronous) loads every preset from the parameters below, and the
// loop tracks from the first falling edge after reset release. en_dco and en_div are high
// from reset. Parameters may be overridden per build (iverilog -P, verilator -G) to set
// presets and gains without editing RTL. Gains: see jetrelock_lf and the logic design notes, "Loop gains".
module jetrelock_ctrl #(
    parameter logic [2:0] BAND_PRESET = 3'd4,
    parameter logic [7:0] FINE_PRESET = 8'd128,
    parameter logic [7:0] KP_ACQ      = 8'd77,   // 0.60 LSB per TDC step
    parameter logic [7:0] KI_ACQ      = 8'd123,  // 0.060 LSB per TDC step per cycle
    parameter logic [7:0] KP_TRK      = 8'd41,   // 0.32 LSB per TDC step
    parameter logic [7:0] KI_TRK      = 8'd16,   // 0.0078 LSB per TDC step per cycle
    parameter logic [1:0] NSEL_PRESET = 2'b01,   // /5: N = 20
    parameter bit         GEAR_EN     = 1'b1,
    parameter int         SAT_STEPS   = 6,
    parameter int         LOCK_N      = 16,
    parameter int         TRK_N       = 8,
    parameter int         LOL_N       = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fbclk,
    input  logic [6:0]  tdc_q,
    input  logic        bb_up,
    input  logic        bb_dn,
    input  logic        standby,
    input  logic        reg_en,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [2:0]  band,
    output logic [14:0] fine_t,
    output logic [3:0]  fine_l,
    output logic        en_dco,
    output logic        en_div,
    output logic [1:0]  nsel,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic [7:0]  reg_rdata
);
    logic              loop_en, gear_en, load_req, lol_clr, run, load, trk;
    logic [2:0]        band_pre;
    logic [7:0]        fine_pre, kp_acq, ki_acq, kp_trk, ki_trk, kp, ki, code, int_code;
    logic signed [5:0] perr2;
    logic [19:0]       y;

    jetrelock_regs #(
        .BAND_PRESET(BAND_PRESET), .FINE_PRESET(FINE_PRESET),
        .KP_ACQ(KP_ACQ), .KI_ACQ(KI_ACQ), .KP_TRK(KP_TRK), .KI_TRK(KI_TRK),
        .NSEL_PRESET(NSEL_PRESET), .GEAR_EN(GEAR_EN)
    ) u_regs (
        .clk, .rst_n, .reg_en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .loop_en, .gear_en, .load(load_req), .lol_clr, .band_pre, .fine_pre,
        .kp_acq, .ki_acq, .kp_trk, .ki_trk, .nsel,
        .status({trk, standby, cal_fail, lol, lock}), .fine_code(code), .band, .int_code
    );

    jetrelock_seq #(.BAND_PRESET(BAND_PRESET)) u_seq (
        .clk, .rst_n, .standby, .loop_en, .load_req, .band_pre,
        .run, .load, .band, .en_dco, .en_div, .cal_fail
    );

    jetrelock_perr #(.SAT_STEPS(SAT_STEPS)) u_perr (
        .tdc_q, .bb_up, .bb_dn, .perr2
    );

    jetrelock_lockdet #(.LOCK_N(LOCK_N), .TRK_N(TRK_N), .LOL_N(LOL_N)) u_lock (
        .clk, .rst_n, .run, .lol_clr, .perr2, .lock, .trk, .lol
    );

    // Gear shift: acquisition gains until the lock detector reports tracking.
    assign kp = (gear_en && !trk) ? kp_acq : kp_trk;
    assign ki = (gear_en && !trk) ? ki_acq : ki_trk;

    jetrelock_lf #(.FINE_PRESET(FINE_PRESET)) u_lf (
        .clk, .rst_n, .run, .load, .preset(fine_pre), .perr2, .kp, .ki, .y, .int_code
    );

    jetrelock_dsm #(.FINE_PRESET(FINE_PRESET)) u_dsm (
        .clk, .rst_n, .run, .load, .preset(fine_pre), .y, .code, .fine_t, .fine_l
    );

    logic unused_fbclk;
    assign unused_fbclk = fbclk;
endmodule
