// jetrelock_seq: the start-up sequencer, the coarse band search, the DCO-gain trim and the
// standby controller.
//
// States (STATUS[7:5] reads the group in brackets):
//   RUN   [0] the loop runs (run = loop_en) from its integrator, band and modulator state.
//   BIAS  [1] ring and dividers off (en_dco = en_div = 0) for BIAS_N cycles: the bandgap and
//             the DAC's bias settle (benches/dco_settle.sp: the tail currents are within 0.05%
//             20 ns after enable).
//   RING  [1] ring and dividers on for RING_N cycles: the ring starts, the level shifter's
//             bias and the counter settle (about 30 ns) before the first count.
//   SRCH  [2] coarse band search, successive approximation over the three band bits: each
//             trial band is set with the fine code at 128, and after SETTLE_N cycles the fb
//             edges are counted over SEARCH_M reference cycles (jetrelock_fcnt). A trial is kept
//             when the count is at most SEARCH_M (the DCO at or below the target N fref): the
//             result b is the highest band whose code-128 frequency is at or below the target,
//             and the last trial that was not kept is always b + 1 (where b < 7), so both
//             counts are at hand.
//   SEL   [2] takes b or b + 1, whichever count lies nearer the target; where no trial was
//             kept (b = 0, which the search never tries), band 0 is counted first (B0).
//   TRIM  [3] the DCO-gain trim: fb's rising and falling edges counted over TRIM_M cycles at
//             fine codes 32 and 224 of the chosen band, cl and ch (TRIM_T = 2 TRIM_M at the
//             target). D = ch - cl is the DCO gain in edges per 192 LSB over TRIM_M cycles,
//             which is proportional to KDCO / (N fref), the quantity that sets the loop gain
//             (the logic design notes, "Loop gains"), whatever N is. A window's count of both
//             edges is within max(h, 1 - h) of a period of the true count (h: fb's high share,
//             1/2 at /4 and /6, 2/5 at /5: div456), against a whole period for one edge: D,
//             twice one edge's count, lies within 2.4 of its true value at N = 20 (2 at N = 16
//             and 24) where one edge's lies within 2, 0.6 (0.5) of the relative error.
//   PRE   [3] the fine preset p = 32 + 192 (TRIM_T - cl) / D, the code at which the DCO meets
//             the target, by interpolation (jetrelock_udiv). If p lies outside 8 .. 247 the
//             band moves by one toward it and TRIM runs again, once; after that a p within
//             0 .. 255 is clamped to 8 .. 247, and a p outside it is a failure.
//   SCALE [3] R = 256 D_NOM / D, then the trimmed gains K = K_reg R / 256 for each of the
//             four, saturated at 4095 (the registers hold the gains designed for D = D_NOM).
//             With trim_en they are the gains in use; without it the registers are, as they
//             are (trim_en is read every cycle: R and the trimmed gains are kept, so setting
//             or clearing it after a calibration takes effect at once). A gain register
//             written after the trim (gain_wr) starts the four products again from the
//             registers with the same R: a written gain takes effect, scaled, within 5
//             cycles (until then the gains in use may be a mix of old and new). Then the
//             preset p is loaded and RUN starts.
//   SLEEP [4] standby: ring and dividers off, the loop held (the loop filter, modulator and
//             band keep their state).
//   WAKE  [5] standby released: the ring on for WAKE_N cycles with the held codes;
//   WDIV  [5] then the dividers on: en_div leaves the logic at this state's rising edge or
//             half a cycle later (div_rise; jetrelock_ctrl retimes it on the falling edge and
//             selects one of the two flops; div_rise changes only in WAKE's first cycle, while
//             both flops hold 0, so that the select never moves under a 1), and
//             the counter restarts from its reset, so the first fb edge comes a fixed time
//             twake later (the chain's start-up, two counter clocks, its delay), near the next
//             reference edge; one cycle later RUN (or COMP), whose first sample is that first
//             fb edge's. The release starts at the rising edge (div_rise resets to 1), which
//             puts the first fb edge twake - 10 ns from the compared edge: on the extracted
//             ring's block figures (the model bench's blocks at each corner, its chain deck
//             releasing en_div 20 ns after en_dco, 2026-12-21) twake is 5.56 / 7.96 / 9.04 ns
//             at fast / tt / slow (one release's figure: the dividers' history moves it by up
//             to about 1.4 ns, signoff/pending restart_repeat), so the fb edge comes 4.44 /
//             2.04 / 0.96 ns early, the reference edge is the later one, and the
//             detector's levels are in place 1.56 ns (the TDC) after it at the slowest, well
//             before the 5 ns sample. Where the early offset passes a quarter period (fast) the
//             learning moves the release to the falling edge (see below): the fb edge then
//             comes twake - 5 ns late, under 2.5 ns since that move is only made for twake
//             under 7.5 ns, and the levels are in place under 2.5 + 1.56 ns after the compared
//             edge. A first release at the falling edge would have put the slow corner's first
//             edge 4.04 ns late, its levels 5.6 ns after the compared edge, after the sample.
//   COMP  [5] after a wake, the restart's phase offset is taken out before the loop compares:
//             the fine code is set to the integrator plus an offset for a few cycles (at most
//             96 LSB a cycle) whose sum is the learned offset A, in LSB-cycles (jetrelock_lf's
//             off_en), then back to the integrator, and RUN starts.
//   FAIL  [6] cal_fail: ring and dividers off, the loop held; left by CMD calibrate or reset.
// The restart's phase offset. A restart of the dividers puts the first feedback edge a fixed
// time from the next reference edge (the chain's start-up and delay and the counter's first
// count: about a nanosecond, tens of TDC steps), which the loop would pull in with its
// saturated detector over tens of cycles. Once the loop has locked after a calibration, the
// sequencer restarts the dividers once more with the ring running at the locked frequency
// (WAKE, WDIV: the same restart as a wake's) and sums the fine code over the pull-in until
// lock: A = sum(code_k) - n I (I the integrator at lock, 4 fractional bits, n the cycles) is the
// phase pulled in, in LSB-cycles, exactly as the DCO saw it, whatever its gain. Each wake then
// applies -A's equivalent (COMP) before the loop's first compare, so that the loop starts within
// a few TDC steps and only the frequency drift while asleep is left to acquire, where the wake's
// first fb edge repeats the learning restart's (the dividers' history moves it by up to about
// 1.9 ns, and a wake about 1.5 ns off misses the relock row at every corner: signoff/pending
// relock_wake_spread). The restart's
// delay moves by about 3 ns over the corners; where the learned offset exceeds a quarter of a
// reference period (|A| D > 192 TRIM_T / 4: |A| D / (192 TRIM_T) is the offset in
// periods, since D / (192 TRIM_T) is KDCO / f), the release moves to the other edge (half a
// period) once and the offset is learned again, so that COMP never shifts by more than a
// quarter period.
// Checks in RUN, which start a new band search (SRCH) where cal_en is set:
//   - after a wake, the fb edges counted over FCHK_M cycles (from the third cycle of RUN) differ
//     from FCHK_M by more than FCHK_TOL: the frequency is off by more than about
//     (FCHK_TOL + 1) / FCHK_M, beyond what the held codes can have drifted (the row's 10 C);
//   - the integrator sits at 0 or 255 for RAIL_N cycles while not locked (the band's fine
//     range no longer reaches the target);
//   - no lock within LOCK_MAX cycles of the loop's start after a calibration or a wake.
//   One such new search is allowed before lock is reached again; a second is a failure.
// Without cal_en: reset goes straight to RUN from the presets (the closed-loop bench's start),
// and the checks are off. en_dco and en_div reset to 0 with CAL_EN (the product's build: BIAS
// keeps them off, RING turns them on) and to 1 without it (the ring runs at the presets in
// reset, so that the loop answers the first compared edge after the release).
// CMD calibrate (cal_req) starts at BIAS from RUN, SLEEP or FAIL. Written in BIAS or RING it is
// served by the calibration that is starting (nothing has been counted yet); written in any
// other state (the band search, the trim, the scale, a wake or the learning restart, COMP) it
// is held (cal_pend) and taken when the sequencer next reaches RUN, SLEEP or FAIL: never
// dropped.
// Standby during the learning restart's pull-in (acc_on, before its lock) stops the sum: the
// learning is re-armed (learn_pending), so that the offset is learned at the next lock after
// the wake, not lost until the next calibration.
// Every output is a flop; run is decoded from the state register and loop_en.
module jetrelock_seq #(
    parameter logic [2:0] BAND_PRESET = 3'd4,
    parameter bit         CAL_EN      = 1'b1,
    parameter int         D_NOM       = 37,    // trim count at the design point (jetrelock_ctrl)
    parameter int         BIAS_N      = 8,
    parameter int         RING_N      = 4,
    parameter int         SETTLE_N    = 5,     // DAC settling (2) and the counter's crossing (3)
    parameter int         SEARCH_M    = 64,
    parameter int         TRIM_M      = 128,
    parameter int         WAKE_N      = 2,
    parameter int         FCHK_M      = 32,
    parameter int         FCHK_TOL    = 1,
    parameter int         LOCK_MAX    = 255,
    parameter int         RAIL_N      = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        standby,      // synchronised
    input  logic        loop_en,
    input  logic        cal_en,
    input  logic        trim_en,
    input  logic        load_req,     // CMD: load the presets (in RUN)
    input  logic        cal_req,      // CMD: calibrate
    input  logic        gain_wr,      // a gain register was written (the cycle after)
    input  logic [2:0]  band_pre,
    input  logic [7:0]  fine_pre,
    input  logic [9:0]  fcount,       // fb rising edges, reference domain (jetrelock_fcnt)
    input  logic [9:0]  fcount_f,     // fb falling edges, the same
    input  logic        lock,
    input  logic [7:0]  int_code,
    input  logic [11:0] int_q4,       // the integrator, 4 fractional bits
    input  logic [7:0]  code,         // the fine code the DAC has now
    input  logic [11:0] kp_acq_r,
    input  logic [11:0] ki_acq_r,
    input  logic [11:0] kp_trk_r,
    input  logic [11:0] ki_trk_r,
    output logic        run,
    output logic        load,         // load the loop filter from load_code
    output logic [7:0]  load_code,
    output logic [2:0]  band,
    output logic        en_dco,
    output logic        en_div,
    output logic        cal_fail,
    output logic [11:0] kp_acq,       // gains in use
    output logic [11:0] ki_acq,
    output logic [11:0] kp_trk,
    output logic [11:0] ki_trk,
    output logic        div_rise,     // en_div released at the rising edge (else the falling)
    output logic        off_en,       // COMP: the code is the integrator plus off
    output logic signed [8:0] off,
    output logic [7:0]  d_meas,       // the trim's D, for readback
    output logic [2:0]  st_code,
    output logic        clk_en        // the loop filter's clock gate: low in standby
);
    localparam logic [7:0] TRIM_LO = 8'd32, TRIM_HI = 8'd224, MID = 8'd128;
    // D_MIN: the smallest D (both edges) that is not cal_fail; TRIM_T: the trim's count at the
    // target, both edges over TRIM_M cycles
    localparam int         SPAN = 192, D_MIN = 4, TRIM_T = 2 * TRIM_M;
    localparam logic [7:0] P_LO = 8'd8, P_HI = 8'd247;   // the preset's window

    if (BIAS_N < 1 || BIAS_N > 255 || RING_N < 1 || RING_N > 255 || WAKE_N < 2 ||
        WAKE_N > 255 || SETTLE_N < 1 || SETTLE_N > 255 || SEARCH_M < 8 || SEARCH_M > 255 ||
        TRIM_M < 8 || TRIM_M > 384 || FCHK_M < 8 || FCHK_M > 250 || FCHK_TOL < 0 ||
        LOCK_MAX < 16 || LOCK_MAX > 511 || RAIL_N < 1 || RAIL_N > 255 || D_NOM < 1 ||
        D_NOM > 255) begin : g_bad_parameter
        $error("jetrelock_seq: a sequencer parameter is outside its counter");
    end

    typedef enum logic [3:0] {
        S_RUN, S_BIAS, S_RING, S_SRCH, S_B0, S_SEL, S_TRIM, S_PRE, S_SCALE, S_SLEEP, S_WAKE, S_WDIV,
        S_COMP, S_FAIL
    } state_t;
    state_t st;

    // ---- the counting window: SETTLE_N cycles, then m_len cycles between two readings ----
    // The band search counts fb's rising edges over SEARCH_M cycles; the trim counts both
    // edges (the sum of the two counters) over TRIM_M cycles, target TRIM_T = 2 TRIM_M.
    logic       m_go, m_done, m_set, m_win;
    logic [8:0] m_tmr;
    logic [9:0] m_c0, m_cnt, m_src;
    logic [8:0] m_len;
    assign m_len = (st == S_SRCH || st == S_B0) ? 9'(SEARCH_M) : 9'(TRIM_M);
    assign m_src = (st == S_SRCH || st == S_B0) ? fcount : fcount + fcount_f;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m_set <= 1'b0; m_win <= 1'b0; m_done <= 1'b0;
            m_tmr <= '0;   m_c0  <= '0;   m_cnt  <= '0;
        end else begin
            m_done <= 1'b0;
            if (m_go) begin
                m_set <= 1'b1; m_win <= 1'b0; m_tmr <= 9'(SETTLE_N - 1);
            end else if (m_set) begin
                if (m_tmr == 0) begin
                    m_set <= 1'b0; m_win <= 1'b1; m_tmr <= m_len - 1'b1; m_c0 <= m_src;
                end else m_tmr <= m_tmr - 1'b1;
            end else if (m_win) begin
                if (m_tmr == 0) begin
                    m_win <= 1'b0; m_done <= 1'b1; m_cnt <= m_src - m_c0;
                end else m_tmr <= m_tmr - 1'b1;
            end
        end
    end

    // ---- the divider, shared by the preset and the gain scale ----
    logic        dv_go, dv_done;
    logic [17:0] dv_n, dv_q;
    logic [9:0]  dv_d;
    jetrelock_udiv #(.WN(18), .WD(10)) u_div (
        .clk, .rst_n, .start(dv_go), .n(dv_n), .d(dv_d), .q(dv_q), .done(dv_done)
    );

    // ---- state ----
    logic [7:0]  tmr;
    logic [1:0]  j;                   // band-search bit
    logic [2:0]  b_acc;
    logic        have_ok, tph, stepped, pre_sign, dv_busy, trimmed, tries, resc;
    logic [9:0]  c_ok, c_fail, cl;
    logic [10:0] dcnt;                // D = ch - cl, signed
    logic [15:0] ratio;
    logic [1:0]  sidx;
    logic [11:0] kt [4];
    logic        lk_arm, fc_arm;
    logic [8:0]  lk_tmr;
    logic [7:0]  fc_tmr, rail_cnt;
    logic [9:0]  fc_c0;
    logic        learn_pending, learn, acc_on, a_valid, switched, a_chk, div_flip;
    logic        cal_pend, cal_go;     // a calibrate held until a state that takes it
    logic [17:0] s_acc;
    logic [8:0]  n_acc;
    logic signed [15:0] a_off, r_rem;
    logic [4:0]  comp_n;

    // the learned offset at lock: A = (16 sum - n I16 + 8) / 16, saturated to 16 bits
    logic signed [23:0] a16, a_new;
    assign a16   = $signed({2'b00, s_acc, 4'b0000}) - $signed({3'b000, 21'(n_acc) * 21'(int_q4)});
    assign a_new = (a16 + 24'sd8) >>> 4;
    logic signed [15:0] a_sat;
    assign a_sat = (a_new > 24'sd32767) ? 16'sd32767 : (a_new < -24'sd32767) ? -16'sd32767
                                                                              : a_new[15:0];
    // the learned offset beyond a quarter period: |A| D > 96 TRIM_M (192 TRIM_T / 4), judged
    // the cycle after A is registered (the product and the sum are two cycles' paths)
    logic [15:0] a_abs;
    logic [23:0] a_d;
    logic        a_big;
    assign a_abs = a_off[15] ? 16'(-a_off) : 16'(a_off);     // the registered A
    assign a_d   = 24'(a_abs) * 24'(dcnt[9:0]);
    assign a_big = a_d > 24'(48 * TRIM_T);

    // COMP's offset this cycle: the remainder, at most 96 LSB and within the code's range
    logic signed [9:0] lim_p, lim_n;
    assign lim_p = (10'sd255 - $signed({2'b00, int_code}) < 10'sd96)
                 ? 10'sd255 - $signed({2'b00, int_code}) : 10'sd96;
    assign lim_n = ($signed({2'b00, int_code}) < 10'sd96) ? $signed({2'b00, int_code}) : 10'sd96;
    always_comb begin
        if (r_rem > 16'(lim_p))       off = 9'(lim_p);
        else if (r_rem < -16'(lim_n)) off = -9'(lim_n);
        else                          off = 9'(r_rem);
    end
    assign off_en = (st == S_COMP);

    // the gain scale's one multiplier: K_reg[sidx] * R / 256, saturated
    logic [11:0] k_sel;
    logic [27:0] k_prod;               // its low 8 bits fall below the scale's LSB
    logic [11:0] k_sat;
    always_comb begin
        case (sidx)
            2'd0:    k_sel = kp_acq_r;
            2'd1:    k_sel = ki_acq_r;
            2'd2:    k_sel = kp_trk_r;
            default: k_sel = ki_trk_r;
        endcase
    end
    assign k_prod = 28'(k_sel) * 28'(ratio);
    assign k_sat  = (k_prod[27:20] != 0) ? 12'hFFF : k_prod[19:8];
    logic unused_kprod;
    assign unused_kprod = ^k_prod[7:0];

    // the gains in use: the trimmed ones where a trim has computed them and trim_en is set
    logic use_kt;
    assign use_kt = trimmed && trim_en;
    assign kp_acq = use_kt ? kt[0] : kp_acq_r;
    assign ki_acq = use_kt ? kt[1] : ki_acq_r;
    assign kp_trk = use_kt ? kt[2] : kp_trk_r;
    assign ki_trk = use_kt ? kt[3] : ki_trk_r;

    // the preset from the divider's quotient, signed; its range checks
    logic signed [19:0] p_s;
    logic [9:0]         trim_dev;      // |TRIM_T - cl|
    logic               p_below, p_above, p_out;
    assign trim_dev = (cl > 10'(TRIM_T)) ? cl - 10'(TRIM_T) : 10'(TRIM_T) - cl;
    assign p_s = pre_sign ? 20'sd32 - $signed({2'b00, dv_q}) : 20'sd32 + $signed({2'b00, dv_q});
    assign p_below = p_s < 20'sd8;                       // P_LO
    assign p_above = p_s > 20'sd247;                     // P_HI
    assign p_out   = p_s < 20'sd0 || p_s > 20'sd255;

    // distances of the two counts from the target (SEL)
    logic [10:0] d_hi, d_lo;
    assign d_hi = 11'(c_fail) - 11'(SEARCH_M);
    assign d_lo = 11'(SEARCH_M) - 11'(c_ok);

    // CMD calibrate now or held from a state that does not take it (RUN, SLEEP, FAIL take it)
    assign cal_go = cal_req || cal_pend;

    // the new-search decision in RUN
    logic recal;
    logic [9:0] fc_now;
    assign fc_now = fcount - fc_c0;
    always_comb begin
        recal = 1'b0;
        if (st == S_RUN && cal_en) begin
            if (fc_arm && fc_tmr == 0 &&
                (fc_now > 10'(FCHK_M + FCHK_TOL) || fc_now < 10'(FCHK_M - FCHK_TOL))) recal = 1'b1;
            if (!lock && rail_cnt == 8'(RAIL_N - 1) && (int_code == 8'd0 || int_code == 8'hFF))
                recal = 1'b1;
            if (lk_arm && !lock && lk_tmr == 0) recal = 1'b1;
        end
    end

    assign run = loop_en && (st == S_RUN);
    assign d_meas = dcnt[10] ? 8'd0 : (dcnt[9:8] != 0) ? 8'hFF : dcnt[7:0];
    always_comb begin
        case (st)
            S_RUN:                        st_code = 3'd0;
            S_BIAS, S_RING:               st_code = 3'd1;
            S_SRCH, S_B0, S_SEL:          st_code = 3'd2;
            S_TRIM, S_PRE, S_SCALE:       st_code = 3'd3;
            S_SLEEP:                      st_code = 3'd4;
            S_WAKE, S_WDIV, S_COMP:       st_code = 3'd5;
            default:                      st_code = 3'd6;
        endcase
    end

    // start a band search (from RING, or a new one from RUN)
    task automatic start_search();
        st        <= S_SRCH;
        j         <= 2'd2;
        b_acc     <= 3'd0;
        have_ok   <= 1'b0;
        band      <= 3'd4;
        load      <= 1'b1;
        load_code <= MID;
        m_go      <= 1'b1;
        trimmed   <= 1'b0;
        resc      <= 1'b0;
        lk_arm    <= 1'b0;
        fc_arm    <= 1'b0;
        a_valid   <= 1'b0;
        acc_on    <= 1'b0;
        learn     <= 1'b0;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st        <= CAL_EN ? S_BIAS : S_RUN;
            tmr       <= 8'(BIAS_N - 1);
            band      <= BAND_PRESET;
            // the ring and dividers off in reset where the calibration follows (its BIAS
            // holds them off and RING turns them on), so that nothing is enabled while the
            // supplies ramp; a build without it (CAL_EN 0: the loop runs from the presets at
            // the release) keeps them on in reset, its ring running at the presets
            en_dco    <= !CAL_EN;
            en_div    <= !CAL_EN;
            cal_fail  <= 1'b0;
            load      <= 1'b0;
            load_code <= MID;
            m_go      <= 1'b0;
            dv_go     <= 1'b0;
            dv_n      <= '0;
            dv_d      <= '0;
            dv_busy   <= 1'b0;
            j         <= 2'd2;
            b_acc     <= 3'd0;
            have_ok   <= 1'b0;
            tph       <= 1'b0;
            stepped   <= 1'b0;
            pre_sign  <= 1'b0;
            trimmed   <= 1'b0;
            resc      <= 1'b0;
            tries     <= 1'b0;
            c_ok      <= '0;
            c_fail    <= '0;
            cl        <= '0;
            dcnt      <= '0;
            ratio     <= '0;
            sidx      <= '0;
            kt[0]     <= '0;
            kt[1]     <= '0;
            kt[2]     <= '0;
            kt[3]     <= '0;
            lk_arm    <= 1'b0;
            fc_arm    <= 1'b0;
            lk_tmr    <= '0;
            fc_tmr    <= '0;
            fc_c0     <= '0;
            rail_cnt  <= '0;
            learn_pending <= 1'b0;
            switched  <= 1'b0;
            a_chk     <= 1'b0;
            div_rise  <= 1'b1;   // the rising edge first (WDIV)
            div_flip  <= 1'b0;
            cal_pend  <= 1'b0;
            clk_en    <= 1'b1;
            learn     <= 1'b0;
            acc_on    <= 1'b0;
            a_valid   <= 1'b0;
            s_acc     <= '0;
            n_acc     <= '0;
            a_off     <= '0;
            r_rem     <= '0;
            comp_n    <= '0;
        end else begin
            load  <= 1'b0;
            m_go  <= 1'b0;
            dv_go <= 1'b0;
            // a calibrate outside RUN, SLEEP and FAIL is held for them; BIAS and RING serve it
            // (the states that take it clear it as they go to BIAS)
            // the clock gate of the loop filter and the counters' reference side
            // (jetrelock_ctrl): low from SLEEP's second cycle (the first gives them an edge
            // with the loop held) to WAKE's first (they restart at WAKE's second edge, two
            // cycles before the dividers)
            clk_en <= (st != S_SLEEP);
            // the four trimmed gains, one a cycle (after SCALE's ratio, and again after a
            // gain write once they exist); a write during a pass starts it again
            if (resc) begin
                kt[sidx] <= k_sat;
                sidx <= sidx + 1'b1;
                if (sidx == 2'd3) begin resc <= 1'b0; trimmed <= 1'b1; end
            end
            if (gain_wr && (trimmed || resc)) begin resc <= 1'b1; sidx <= 2'd0; end
            if (st == S_BIAS || st == S_RING) cal_pend <= 1'b0;
            else if (cal_req && st != S_RUN && st != S_SLEEP && st != S_FAIL) cal_pend <= 1'b1;
            case (st)
                S_BIAS: begin
                    en_dco <= 1'b0;
                    en_div <= 1'b0;
                    cal_fail <= 1'b0;
                    if (tmr == 0) begin
                        st <= S_RING; tmr <= 8'(RING_N - 1);
                        en_dco <= 1'b1; en_div <= 1'b1;
                    end else tmr <= tmr - 1'b1;
                end
                S_RING: begin
                    if (tmr == 0) start_search();
                    else tmr <= tmr - 1'b1;
                end
                S_SRCH: if (m_done) begin
                    if (m_cnt <= 10'(SEARCH_M)) begin
                        b_acc <= band; c_ok <= m_cnt; have_ok <= 1'b1;
                    end else c_fail <= m_cnt;
                    if (j == 2'd0) st <= S_SEL;
                    else begin
                        j <= j - 1'b1;
                        band <= ((m_cnt <= 10'(SEARCH_M)) ? band : b_acc) | (3'd1 << (j - 1'b1));
                        load <= 1'b1; load_code <= MID; m_go <= 1'b1;
                    end
                end
                S_B0: if (m_done) begin
                    // band 0, which the search never tries, measured where no trial was kept
                    c_ok <= m_cnt; have_ok <= 1'b1; st <= S_SEL;
                end
                S_SEL: if (!have_ok) begin
                    band <= 3'd0; load <= 1'b1; load_code <= MID; m_go <= 1'b1; st <= S_B0;
                end else begin
                    // band 0 above the target too: band 0 (its fine range reaches lowest)
                    if (b_acc == 3'd7 || c_ok > 10'(SEARCH_M)) band <= b_acc;
                    else band <= (d_hi < d_lo) ? b_acc + 1'b1 : b_acc;
                    st <= S_TRIM; tph <= 1'b0; stepped <= 1'b0;
                    load <= 1'b1; load_code <= TRIM_LO; m_go <= 1'b1;
                end
                S_TRIM: if (m_done) begin
                    if (!tph) begin
                        cl <= m_cnt; tph <= 1'b1;
                        load <= 1'b1; load_code <= TRIM_HI; m_go <= 1'b1;
                    end else begin
                        dcnt <= 11'(m_cnt) - 11'(cl);
                        st <= S_PRE; dv_busy <= 1'b0;
                    end
                end
                S_PRE: begin
                    if (!dv_busy) begin
                        if (dcnt[10] || dcnt < 11'(D_MIN)) begin
                            st <= S_FAIL; cal_fail <= 1'b1; en_dco <= 1'b0; en_div <= 1'b0;
                        end else begin
                            pre_sign <= (cl > 10'(TRIM_T));
                            dv_n <= 18'(SPAN) * 18'(trim_dev);
                            dv_d <= dcnt[9:0];
                            dv_go <= 1'b1; dv_busy <= 1'b1;
                        end
                    end else if (dv_done) begin
                        dv_busy <= 1'b0;
                        if (p_below && !stepped && band != 3'd0) begin
                            band <= band - 1'b1; stepped <= 1'b1; st <= S_TRIM; tph <= 1'b0;
                            load <= 1'b1; load_code <= TRIM_LO; m_go <= 1'b1;
                        end else if (p_above && !stepped && band != 3'd7) begin
                            band <= band + 1'b1; stepped <= 1'b1; st <= S_TRIM; tph <= 1'b0;
                            load <= 1'b1; load_code <= TRIM_LO; m_go <= 1'b1;
                        end else if (p_out) begin
                            st <= S_FAIL; cal_fail <= 1'b1; en_dco <= 1'b0; en_div <= 1'b0;
                        end else begin
                            load_code <= p_below ? P_LO : p_above ? P_HI : p_s[7:0];
                            st <= S_SCALE;
                            dv_n <= 18'(D_NOM) << 8; dv_d <= dcnt[9:0];
                            dv_go <= 1'b1; dv_busy <= 1'b1;
                        end
                    end
                end
                S_SCALE: begin
                    if (dv_busy) begin
                        if (dv_done) begin
                            dv_busy <= 1'b0;
                            ratio <= (dv_q[17:16] != 0) ? 16'hFFFF : dv_q[15:0];
                            resc <= 1'b1; sidx <= 2'd0;     // the four products, above
                        end
                    end else if (!trimmed || resc) begin
                        // the products' pass
                    end else begin
                        // the preset loaded (load_code holds it), then the dividers restart
                        // at a reference edge as after a wake; the offset is learned after
                        // the first lock
                        st <= S_WAKE; tmr <= 8'(WAKE_N - 1); en_div <= 1'b0; load <= 1'b1;
                        learn_pending <= 1'b1; switched <= 1'b0;
                    end
                end
                S_RUN: begin
                    if (acc_on) begin
                        if (lock) begin
                            a_off <= a_sat; acc_on <= 1'b0; a_chk <= 1'b1;
                        end else if (n_acc == 9'h1FF) acc_on <= 1'b0;
                        else begin
                            s_acc <= s_acc + 18'(code); n_acc <= n_acc + 1'b1;
                        end
                    end
                    if (a_chk) begin
                        a_chk <= 1'b0;
                        if (a_big && !switched) begin
                            // over a quarter period: the other release edge (taken in the
                            // next WAKE, while both of en_div's flops hold 0), learn again
                            div_flip <= 1'b1; switched <= 1'b1; learn_pending <= 1'b1;
                        end else a_valid <= 1'b1;
                    end
                    if (lk_arm && lk_tmr != 0) lk_tmr <= lk_tmr - 1'b1;
                    if (lock) begin lk_arm <= 1'b0; tries <= 1'b0; end
                    if (fc_arm) begin
                        if (fc_tmr == 8'(FCHK_M)) fc_c0 <= fcount;
                        if (fc_tmr == 0) fc_arm <= 1'b0;
                        else fc_tmr <= fc_tmr - 1'b1;
                    end
                    if (!lock && (int_code == 8'd0 || int_code == 8'hFF)) begin
                        if (rail_cnt != 8'(RAIL_N - 1)) rail_cnt <= rail_cnt + 1'b1;
                    end else rail_cnt <= '0;
                    if (cal_go) begin
                        st <= S_BIAS; tmr <= 8'(BIAS_N - 1); tries <= 1'b0; cal_pend <= 1'b0;
                    end else if (recal) begin
                        if (tries) begin
                            st <= S_FAIL; cal_fail <= 1'b1; en_dco <= 1'b0; en_div <= 1'b0;
                        end else begin
                            tries <= 1'b1;
                            start_search();
                        end
                    end else if (standby) begin
                        st <= S_SLEEP; en_dco <= 1'b0; en_div <= 1'b0;
                        lk_arm <= 1'b0; fc_arm <= 1'b0; acc_on <= 1'b0;
                        // the learning restart's pull-in cut short: learn at the next lock
                        if (acc_on && !lock) learn_pending <= 1'b1;
                    end else if (learn_pending && lock && !acc_on) begin
                        // the learning restart: the dividers off and on again, ring running
                        st <= S_WAKE; tmr <= 8'(WAKE_N - 1); en_div <= 1'b0;
                        learn <= 1'b1; learn_pending <= 1'b0;
                    end else if (load_req) begin
                        band <= band_pre; load <= 1'b1; load_code <= fine_pre;
                    end
                end
                S_SLEEP: begin
                    if (cal_go) begin
                        st <= S_BIAS; tmr <= 8'(BIAS_N - 1); tries <= 1'b0; cal_pend <= 1'b0;
                    end else if (!standby) begin
                        st <= S_WAKE; tmr <= 8'(WAKE_N - 1); en_dco <= 1'b1;
                    end
                end
                S_WAKE: begin
                    if (tmr == 0) begin st <= S_WDIV; en_div <= 1'b1; end
                    else begin
                        tmr <= tmr - 1'b1;
                        // the release edge changes here only: en_div's rising-edge flop has
                        // held 0 since WAKE began and keeps it at this edge, and its
                        // falling-edge copy took that 0 half a cycle ago (WAKE_N >= 2), so
                        // the select of jetrelock_ctrl's en_div changes while both its
                        // inputs are 0 (no hazard on the dividers' reset)
                        if (div_flip) begin div_rise <= !div_rise; div_flip <= 1'b0; end
                    end
                end
                S_WDIV: begin
                    rail_cnt <= '0;
                    lk_arm <= 1'b1; lk_tmr <= 9'(LOCK_MAX);
                    fc_arm <= 1'b1; fc_tmr <= 8'(FCHK_M + 3);
                    if (learn) begin
                        learn <= 1'b0; acc_on <= 1'b1; s_acc <= '0; n_acc <= '0; st <= S_RUN;
                    end else if (a_valid && a_off != 0) begin
                        st <= S_COMP; r_rem <= a_off; comp_n <= '0;
                    end else st <= S_RUN;
                end
                S_COMP: begin
                    // off (at most 96 LSB) is loaded this edge; the last load is off = 0
                    r_rem  <= r_rem - 16'(off);
                    comp_n <= comp_n + 1'b1;
                    if (r_rem == 0 || comp_n == 5'd31) st <= S_RUN;
                end
                default: begin  // S_FAIL
                    en_dco <= 1'b0; en_div <= 1'b0; cal_fail <= 1'b1;
                    if (cal_go) begin
                        st <= S_BIAS; tmr <= 8'(BIAS_N - 1); tries <= 1'b0; cal_pend <= 1'b0;
                    end
                end
            endcase
        end
    end
endmodule
