// jetrelock_ctrl: the logic of the jetrelock clock IP (top).
//
// Clocked by the reference, clk (100 MHz). The TDC code and the bang-bang detector's up/dn
// are levels valid from about 1 ns after the later of the ref and fb edges until the next
// ref rising edge (architecture and interface conventions, "Signal conventions"; at slow the
// TDC's 1.56 ns and the BB-PFD's 0.70 ns: the timing check takes them 2 ns after the compared
// edge, and the restart keeps the fb edge early or under 2.5 ns late: jetrelock_seq, WDIV).
// Pipeline (the logic design notes, "Pipeline"):
//   - the detector (tdc_q, bb_up, bb_dn) is decoded as it arrives (jetrelock_perr, on the
//     levels) and the decoder's outcome is registered on the falling edge of clk, 5 ns after
//     the compared edge, as its 3-bit index (three flops). These flops, en_div's retiming
//     flop and the second reset-synchroniser flop
//     are the only falling-edge flops of the reference, clocked by one inversion of clk (clk_n;
//     the falling-edge feedback counter has the other clock inversion, of fbclk);
//   - everything else is registered on the rising edge: only the index's decode to one-hot
//     (one gate) and an 8-way AND-OR selection lie between the sampling flops and the code
//     registers (half a cycle); the loop filter's
//     eight possible next states are computed over the whole cycle before (jetrelock_lf);
//   - the 19 DAC lines (band b, thermometer t, LSB cells l) are flop outputs.
// The codes therefore change one reference cycle (plus clock-to-output) after the compared
// edge whose sample they answer.
//
// Reset: rst_n low resets every flop at once (asynchronous assert). Its release is
// synchronised: the first rising edge of clk after rst_n rises sets the first synchroniser
// flop, the falling edge after it the second, which releases the rest of the logic; the next
// rising edge is the first that updates the codes, from the sample taken on that falling edge.
// With rst_n released 2 ns before a compared reference edge, the loop answers that edge's
// sample. While held, the outputs sit at the presets; en_dco and en_div are low in the
// product's build (CAL_EN 1: the calibration turns them on in its RING state) and high in a
// build without the calibration at reset (CAL_EN 0, the closed-loop benches').
// Parameters may be overridden per build (iverilog -P, verilator -G). Gains: jetrelock_lf and
// the logic design notes, "Loop gains".
module jetrelock_ctrl #(
    parameter logic [2:0]  BAND_PRESET = 3'd4,
    parameter logic [7:0]  FINE_PRESET = 8'd136,  // mid-segment: see the notes, "Presets"
    // the reset gains: the loop's design point, the typical corner's DCO gain at 2.0 GHz and TDC
    // step on the extracted ring (1.47 MHz/LSB, 20.11 ps; N = 20, G = 0.3655 steps per LSB per
    // cycle), for alpha 0.30 / 0.12 and beta 0.040 / 0.0020 (the logic design notes, "Loop
    // gains"); the trim scales them by D_NOM / D. measure/loopsim.py reads these lines.
    parameter logic [11:0] KP_ACQ      = 12'd420, // 0.820 LSB per TDC step
    parameter logic [11:0] KI_ACQ      = 12'd448, // 0.109 LSB per TDC step per cycle
    parameter logic [11:0] KP_TRK      = 12'd336, // 0.328 LSB per TDC step
    parameter logic [11:0] KI_TRK      = 12'd359, // 0.00548 LSB per TDC step per cycle
    parameter logic [1:0]  NSEL_PRESET = 2'b01,   // /5: N = 20
    parameter bit          GEAR_EN     = 1'b1,
    parameter bit          CAL_EN      = 1'b1,    // reset starts the calibration
    parameter bit          TRIM_EN     = 1'b1,    // the trim scales the gains
    parameter int          D_NOM       = 37,      // trim count at the design point, both fb
                                                  // edges, of the secant that the trim counts
                                                  // (codes 32 to 224, tt band 2: 1.515 MHz/LSB
                                                  // where the local gain is 1.47):
                                                  // 2 x 128 x 192 x 1.515 MHz / 2.0 GHz = 37.2
    parameter int          SEARCH_M    = 64,
    parameter int          TRIM_M      = 128,
    parameter int          SAT_STEPS   = 8,
    parameter int          SAT_I       = 16,      // integral path at saturation, half steps
    parameter int          LOCK_N      = 16,
    parameter int          TRK_N       = 16,
    parameter int          LOL_N       = 2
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
    logic               clk_n, rst_s1, rst_s2, rst_i;
    logic               loop_en, gear_en, cal_en, trim_en, load_req, lol_clr, cal_req, gain_wr;
    logic               run, load, trk, stby_s1, stby_s2;
    logic [2:0]         band_pre, st_code;
    logic [7:0]         fine_pre, code, int_code, load_code, d_meas;
    logic [9:0]         fcount, fcount_f;
    logic [11:0]        kp_acq_r, ki_acq_r, kp_trk_r, ki_trk_r;
    logic [11:0]        kp_acq, ki_acq, kp_trk, ki_trk, int_q4;
    logic               off_en;
    logic signed [8:0]  off;
    logic signed [5:0]  perr2;
    logic [2:0]         idx_d;
    logic signed [5:0]  perr2_d;

    // the reference's clock inversion: the detector's sampling edge. The synthesis (defining
    // SYNTHESIS) takes the kit's inverter as it is, so that no flop absorbs it as a
    // falling-edge flop of its own (the kit has rising-edge flops only).
`ifdef SYNTHESIS
    sg13g2_inv_2 u_clk_inv (.A(clk), .Y(clk_n));
`else
    assign clk_n = ~clk;
`endif

    // reset: asynchronous assert, release synchronised (rising edge, then falling edge)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_s1 <= 1'b0;
        else        rst_s1 <= 1'b1;
    end
    always_ff @(posedge clk_n or negedge rst_n) begin
        if (!rst_n) rst_s2 <= 1'b0;
        else        rst_s2 <= rst_s1;
    end
    // The released reset reaches about 150 flops within half a cycle: the synthesis takes a
    // strong kit buffer for it (the place-and-route flow may rebuffer it).
`ifdef SYNTHESIS
    sg13g2_buf_8 u_rst_buf (.A(rst_s2), .X(rst_i));
`else
    assign rst_i = rst_s2;
`endif

    // gear: acquisition gains until the lock detector reports tracking; with the gear shift
    // off (CTRL gear_en = 0) the tracking gains throughout
    // the decoder on the detector's levels: they are valid within 2 ns of the compared edge,
    // and the decoder (a ones count and the saturation choice) settles within the 3 ns to the
    // sampling edge (0.95 ns to spare at slow: the logic design notes, "Synthesis and timing
    // check")
    jetrelock_perr #(.SAT_STEPS(SAT_STEPS)) u_perr (
        .tdc_q, .bb_up, .bb_dn, .idx(idx_d), .perr2(perr2_d)
    );
    // The sampling flops (no reset: they hold only the last sample): the decoder's outcome as
    // its 3-bit index, decoded to the one-hot select and to perr2 after the flops. Whatever
    // bits the flops take, the select has exactly one line high: a sample caught mid-change is
    // one of the eight outcomes, never two ORed candidate states nor none (the restart puts
    // every compared edge's levels in place before the sampling edge: jetrelock_seq, WDIV).
    logic [2:0] idx_s;
    always_ff @(posedge clk_n) idx_s <= idx_d;
    logic [7:0] sel;
    for (genvar j = 0; j < 8; j++) begin : g_sel
        assign sel[j] = (idx_s == 3'(j));
    end
    // perr2 of the sampled outcome (idx 0 .. 7: -2S, -5, -3, -1, +1, +3, +5, +2S), for the
    // lock detector
    always_comb begin
        perr2 = '0;
        for (int j = 0; j < 8; j++)
            if (sel[j]) perr2 = (j == 0) ? -6'(2 * SAT_STEPS) : (j == 7) ? 6'(2 * SAT_STEPS)
                                                             : 6'(2 * j - 7);
    end
    logic unused_perr2_d;
    assign unused_perr2_d = ^perr2_d;

    // standby is asynchronous to the reference: two synchroniser flops
    always_ff @(posedge clk or negedge rst_i) begin
        if (!rst_i) begin
            stby_s1 <= 1'b0;
            stby_s2 <= 1'b0;
        end else begin
            stby_s1 <= standby;
            stby_s2 <= stby_s1;
        end
    end

    jetrelock_regs #(
        .BAND_PRESET(BAND_PRESET), .FINE_PRESET(FINE_PRESET),
        .KP_ACQ(KP_ACQ), .KI_ACQ(KI_ACQ), .KP_TRK(KP_TRK), .KI_TRK(KI_TRK),
        .NSEL_PRESET(NSEL_PRESET), .GEAR_EN(GEAR_EN), .CAL_EN(CAL_EN), .TRIM_EN(TRIM_EN)
    ) u_regs (
        .clk, .rst_n(rst_i), .reg_en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .loop_en, .gear_en, .cal_en, .trim_en, .load(load_req), .lol_clr, .cal_req, .gain_wr,
        .band_pre, .fine_pre,
        .kp_acq(kp_acq_r), .ki_acq(ki_acq_r), .kp_trk(kp_trk_r), .ki_trk(ki_trk_r), .nsel,
        .status({st_code, trk, stby_s2, cal_fail, lol, lock}), .d_meas,
        .fine_code(code), .band, .int_code
    );

    // The reference clock of the loop filter and of the feedback counters' reference-domain
    // flops, gated in standby by the kit's clock-gate cell (a latch open while clk is low, its
    // output ANDed with clk): clk_en, a sequencer flop, is low from SLEEP's second cycle to
    // WAKE's first (jetrelock_seq), so those flops take one edge with the loop held as standby
    // begins and restart two edges before the dividers do. What runs on in standby on the
    // ungated clk: the register port, the standby synchroniser and the sequencer (the wake
    // request's path and CMD calibrate), the lock detector (CMD clear lol), the reset
    // synchroniser, the detector's three sampling flops and en_div's falling-edge flop.
    logic clk_en, clk_g;
`ifdef SYNTHESIS
    sg13g2_lgcp_1 u_cg (.CLK(clk), .GATE(clk_en), .GCLK(clk_g));
`else
    logic cg_q;
    always_latch begin
        if (!clk) cg_q = clk_en;
    end
    assign clk_g = clk & cg_q;
`endif

    // fb edges counted in fbclk's domain, read in the reference domain: the rising edges
    // (fcount: the band search and the wake's frequency check) and, by a second counter on the
    // inverted fbclk, the falling edges (fcount_f). The trim counts both: twice the edges in the
    // same window, so its count D has about half the quantisation of the rising edges' alone
    // (jetrelock_seq, TRIM). The inversion is the kit's inverter in synthesis, as clk's is.
    logic fbclk_n;
`ifdef SYNTHESIS
    sg13g2_inv_2 u_fb_inv (.A(fbclk), .Y(fbclk_n));
`else
    assign fbclk_n = ~fbclk;
`endif
    // The counters' fbclk-domain flops take raw rst_n, with no release synchroniser on fbclk:
    // in the product's build (CAL_EN 1) its release meets a still fbclk. rst_n low clears
    // rst_s2 at once, so rst_i clears en_div's two flops (the sequencer's, reset to !CAL_EN,
    // and en_div_f) and en_div falls; en_div enables the CML dividers and the level shift and
    // is the /4, /5, /6 counter's asynchronous reset, which holds fb low (circuits/pll.spice,
    // circuits/div456.spice), so fb stops a few gate delays after rst_n falls, stays low
    // while rst_n is low, and for BIAS's BIAS_N cycles after the release (jetrelock_seq,
    // S_BIAS: en_div low until RING). That holds for a reset held low longer than that path
    // (rst_n to fb held); a shorter pulse is outside this reason. Without the
    // calibration at reset (CAL_EN 0) fb runs through the release: jetrelock_fcnt's header
    // gives why no window reads the first edges' count then.
    jetrelock_fcnt #(.W(10)) u_fcnt (
        .fbclk, .fb_rst_n(rst_n), .clk(clk_g), .rst_n(rst_i), .count(fcount)
    );
    jetrelock_fcnt #(.W(10)) u_fcnt_f (
        .fbclk(fbclk_n), .fb_rst_n(rst_n), .clk(clk_g), .rst_n(rst_i), .count(fcount_f)
    );

    // en_div leaves at the sequencer's rising edge or, retimed on the falling edge, half a
    // cycle later (div_rise from jetrelock_seq, which picks the edge that puts the restart's
    // first feedback edge within a quarter period of a reference edge). The choice changes
    // only in a WAKE cycle in which both flops hold 0 and keep it (jetrelock_seq, S_WAKE), so
    // the select (a mux of two flops: nand2b and o21ai in the routed netlist) never moves while
    // its output is 1: no static hazard on the dividers' analog reset
    logic en_div_s, en_div_f, div_rise;
    always_ff @(posedge clk_n or negedge rst_i) begin
        if (!rst_i) en_div_f <= !CAL_EN;   // en_div_s's reset value (jetrelock_seq)
        else        en_div_f <= en_div_s;
    end
    assign en_div = div_rise ? en_div_s : en_div_f;

    jetrelock_seq #(
        .BAND_PRESET(BAND_PRESET), .CAL_EN(CAL_EN), .D_NOM(D_NOM), .SEARCH_M(SEARCH_M),
        .TRIM_M(TRIM_M)
    ) u_seq (
        .clk, .rst_n(rst_i), .standby(stby_s2), .loop_en, .cal_en, .trim_en, .load_req,
        .cal_req, .gain_wr, .band_pre, .fine_pre, .fcount, .fcount_f, .lock, .int_code,
        .int_q4, .code, .kp_acq_r, .ki_acq_r, .kp_trk_r, .ki_trk_r,
        .run, .load, .load_code, .band, .en_dco, .en_div(en_div_s), .cal_fail, .div_rise, .off_en, .off,
        .kp_acq, .ki_acq, .kp_trk, .ki_trk, .d_meas, .st_code, .clk_en
    );

    jetrelock_lockdet #(.LOCK_N(LOCK_N), .TRK_N(TRK_N), .LOL_N(LOL_N)) u_lock (
        .clk, .rst_n(rst_i), .run, .clear(load), .lol_clr, .perr2, .lock, .trk, .lol
    );

    jetrelock_lf #(.FINE_PRESET(FINE_PRESET), .SAT_STEPS(SAT_STEPS), .SAT_I(SAT_I)) u_lf (
        .clk(clk_g), .rst_n(rst_i), .run, .load, .preset(load_code), .off_en, .off,
        .sel,
        .gear_trk(!gear_en || trk), .kp_acq, .ki_acq, .kp_trk, .ki_trk,
        .code, .fine_t, .fine_l, .int_code, .int_q4
    );
endmodule
