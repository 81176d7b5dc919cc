// jetrelock_lf: proportional-integral loop filter with its delta-sigma modulator, computed
// ahead of the sample, and the registered DAC lines.
//
// Units. perr2 is the phase error in half TDC steps. The filter is
//   code = DSM(I + Kp e),   I += Ki e            (e in TDC steps, codes in fine LSB)
// with the integrator I updated in the same cycle (the output uses the new I), so
// code = DSM(I_old + (Kp + Ki) e). I and the modulator's accumulator carry FI = 17 fractional
// bits. The gain registers are 12-bit integers, each with its own fixed scale:
//   Kp = KP_ACQ / 2^9,  Ki = KI_ACQ / 2^12    (acquisition)
//   Kp = KP_TRK / 2^10, Ki = KI_TRK / 2^16    (tracking)
// in LSB per TDC step and LSB per TDC step per cycle (the logic design notes, "Loop gains").
//
// Timing (the logic design notes, "Pipeline"). The detector is sampled on the falling edge of
// clk (5 ns after the compared edge); the codes and the DAC lines are registered on the next
// rising edge. In between there is only an 8-way AND-OR selection by the sampled decoder
// outcome, one-hot (sel, registered in jetrelock_ctrl): the filter's eight possible next
// states (one for each decoder outcome, jetrelock_dsm) are computed from the registered state
// over the whole cycle before. The table entries (Kp + Ki) * m and Ki * m
// for m = 1, 3, 5, 2 SAT_STEPS half steps are registered from the gain registers of the gear
// in use (gear_trk), one cycle after the gear changes.
// run = 0 holds every state (standby); load sets the integrator and the code to the preset
// and clears the accumulator (reset, register command, the band search and trim). With run = 0
// and off_en, the code and its DAC lines are set to the integrator's integer part plus off
// (clamped to 0 .. 255) and the integrator and accumulator hold: the sequencer's restart
// compensation (jetrelock_seq, COMP), which ends with off = 0.
module jetrelock_lf #(
    parameter logic [7:0] FINE_PRESET = 8'd136,
    parameter int         SAT_STEPS   = 8,
    parameter int         SAT_I       = 16    // half steps
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        load,
    input  logic [7:0]  preset,
    input  logic        off_en,
    input  logic signed [8:0] off,
    input  logic [7:0]  sel,          // sampled decoder outcome (jetrelock_perr's idx), one-hot
    input  logic        gear_trk,     // 1: tracking gains
    input  logic [11:0] kp_acq,
    input  logic [11:0] ki_acq,
    input  logic [11:0] kp_trk,
    input  logic [11:0] ki_trk,
    output logic [7:0]  code,
    output logic [14:0] fine_t,
    output logic [3:0]  fine_l,
    output logic [7:0]  int_code,     // integer part of the integrator, for readback
    output logic [11:0] int_q4        // the integrator with 4 fractional bits
);
    localparam int FI = 17;
    localparam int WI = 8 + FI;
    localparam int WT = 25;

    // ---- table of the gear in use ----
    logic [WT-1:0] kc, kin, kpn;
    logic [WT-1:0] tc [4];
    logic [WT-1:0] ti [4];
    always_comb begin
        if (gear_trk) begin
            kc  = (WT'(kp_trk) << 6) + WT'(ki_trk);
            kin = WT'(ki_trk);
            kpn = WT'(kp_trk) << 6;
        end else begin
            kc  = (WT'(kp_acq) << 7) + (WT'(ki_acq) << 4);
            kin = WT'(ki_acq) << 4;
            kpn = WT'(kp_acq) << 7;
        end
    end
    // No reset: the table follows the gain registers on every rising edge, including those
    // while the logic is held in reset, and the reset synchroniser lets at least one rising
    // edge pass before the first update (this keeps the reset net short).
    always_ff @(posedge clk) begin
        tc[0] <= kc;   tc[1] <= 3 * kc;   tc[2] <= 5 * kc;
        ti[0] <= kin;  ti[1] <= 3 * kin;  ti[2] <= 5 * kin;
        // saturated: the proportional path at SAT_STEPS, the integral path at SAT_I half steps
        tc[3] <= WT'(2 * SAT_STEPS) * kpn + WT'(SAT_I) * kin;
        ti[3] <= WT'(SAT_I) * kin;
    end

    // ---- state ----
    logic [WI-1:0] integ;
    logic [FI-1:0] acc;
    logic [WI:0]   base;
    assign base     = {1'b0, integ} + (WI + 1)'(acc);
    assign int_code = integ[WI-1:FI];
    assign int_q4   = integ[WI-1:FI-4];

    // the restart compensation's code: integer part plus off, clamped
    logic signed [9:0] o_sum;
    logic [7:0]        f_code;
    logic [14:0]       f_t;
    assign o_sum  = $signed({2'b00, int_code}) + 10'(off);
    assign f_code = o_sum[9] ? 8'd0 : o_sum[8] ? 8'hFF : o_sum[7:0];
    for (genvar i = 0; i < 15; i++) begin : g_off
        assign f_t[i] = (4'(i) < f_code[7:4]);
    end

    // ---- the eight outcomes: idx 0 .. 7 is perr2 -2S, -5, -3, -1, +1, +3, +5, +2S ----
    logic [7:0][7:0]    c_code;
    logic [7:0][14:0]   c_t;
    logic [7:0][3:0]    c_l;
    logic [7:0][FI-1:0] c_acc;
    logic [7:0][WI-1:0] c_int;
    for (genvar j = 0; j < 8; j++) begin : g_out
        // table entry of outcome j: |perr2| = 1, 3, 5, 2S for m = 0 .. 3
        localparam int M = (j < 4) ? 3 - j : j - 4;
        logic [7:0]    o_code;
        logic [14:0]   o_t;
        logic [3:0]    o_l;
        logic [FI-1:0] o_acc;
        logic [WI-1:0] o_int;
        jetrelock_dsm #(.FI(FI), .WT(WT)) u_dsm (
            .integ, .base, .tc(tc[M]), .ti(ti[M]), .neg(1'(j < 4)),
            .code(o_code), .fine_t(o_t), .fine_l(o_l), .acc_next(o_acc), .integ_next(o_int)
        );
        assign c_code[j] = o_code;
        assign c_t[j]    = o_t;
        assign c_l[j]    = o_l;
        assign c_acc[j]  = o_acc;
        assign c_int[j]  = o_int;
    end

    // the selection of the sampled outcome: AND-OR over the eight (one-hot select)
    logic [7:0]    n_code;
    logic [14:0]   n_t;
    logic [3:0]    n_l;
    logic [FI-1:0] n_acc;
    logic [WI-1:0] n_int;
    always_comb begin
        n_code = '0; n_t = '0; n_l = '0; n_acc = '0; n_int = '0;
        for (int j = 0; j < 8; j++) begin
            n_code |= c_code[j] & {8{sel[j]}};
            n_t    |= c_t[j]    & {15{sel[j]}};
            n_l    |= c_l[j]    & {4{sel[j]}};
            n_acc  |= c_acc[j]  & {FI{sel[j]}};
            n_int  |= c_int[j]  & {WI{sel[j]}};
        end
    end

    // the preset's DAC lines
    logic [14:0] p_t;
    for (genvar i = 0; i < 15; i++) begin : g_pre
        assign p_t[i] = (4'(i) < preset[7:4]);
    end
    localparam logic [14:0] RST_T = 15'((32'd1 << FINE_PRESET[7:4]) - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ  <= WI'({FINE_PRESET, FI'(0)});
            acc    <= '0;
            code   <= FINE_PRESET;
            fine_t <= RST_T;
            fine_l <= FINE_PRESET[3:0];
        end else if (load) begin
            integ  <= WI'({preset, FI'(0)});
            acc    <= '0;
            code   <= preset;
            fine_t <= p_t;
            fine_l <= preset[3:0];
        end else if (run) begin
            integ  <= n_int;
            acc    <= n_acc;
            code   <= n_code;
            fine_t <= n_t;
            fine_l <= n_l;
        end else if (off_en) begin
            code   <= f_code;
            fine_t <= f_t;
            fine_l <= f_code[3:0];
        end
    end
endmodule
