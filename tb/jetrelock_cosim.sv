// jetrelock_cosim: co-simulation wrapper of jetrelock_ctrl for ngspice's d_cosim.
//
// d_cosim with Verilator (vlnggen) takes one input vector and one output vector; its shim
// maps d_cosim port k of a W-bit vector to bit W-1-k (the first port is the MSB), and it
// shifts an int, so a vector may hold at most 31 bits. The port order below is the order
// of the nets in the generated ngspice include (model/cosim.tcl); keep the two equal.
//
//  din  (27): ref rstn fb q0 q1 q2 q3 q4 q5 q6 up dn standby
//             reg_en reg_we reg_addr[3] .. reg_addr[0] reg_wdata[7] .. reg_wdata[0]
//  dout (29): b0 b1 b2 t0 .. t14 l0 l1 l2 l3 en_dco en_div s0 s1 lock lol cal_fail
//
// reg_rdata (8 bits) is not brought out: it would take the output vector past 31 bits, and
// no analog block reads it. The parameters are the top's, as plain integers so that a
// command-line override (-G for Verilator, -P for Icarus) needs no width, cast here; a value
// that the top's parameter can't hold stops elaboration (no silent truncation).
module jetrelock_cosim #(
    parameter int BAND_PRESET = 4,
    parameter int FINE_PRESET = 136,
    parameter int KP_ACQ      = -1,   // -1: not given (model/cosim.tcl gives the top's)
    parameter int KI_ACQ      = -1,   // -1: not given (model/cosim.tcl gives the top's)
    parameter int KP_TRK      = -1,   // -1: not given (model/cosim.tcl gives the top's)
    parameter int KI_TRK      = -1,   // -1: not given (model/cosim.tcl gives the top's)
    parameter int NSEL_PRESET = 1,
    parameter int GEAR_EN     = 1,
    parameter int SAT_STEPS   = 8,
    parameter int SAT_I       = 16,
    parameter int LOCK_N      = 16,
    parameter int TRK_N       = 16,
    parameter int LOL_N       = 2,
    parameter int CAL_EN      = 0,    // 0: reset starts the loop from the presets (the
                                      // closed-loop bench); the product's default is 1
    parameter int TRIM_EN     = 1,
    parameter int D_NOM       = -1,
    parameter int SEARCH_M    = 64,
    parameter int TRIM_M      = -1     // these with the gains: the top's, from cosim.tcl
) (
    input  logic [26:0] din,
    output logic [28:0] dout
);
    logic [6:0]  tdc_q;
    logic [2:0]  band;
    logic [14:0] fine_t;
    logic [3:0]  fine_l;
    logic [1:0]  nsel;
    logic        en_dco, en_div, lock, lol, cal_fail;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0]  reg_rdata;
    /* verilator lint_on UNUSEDSIGNAL */

    if (BAND_PRESET < 0 || BAND_PRESET > 7 || FINE_PRESET < 0 || FINE_PRESET > 255 ||
        NSEL_PRESET < 0 || NSEL_PRESET > 2 || GEAR_EN < 0 || GEAR_EN > 1 || CAL_EN < 0 ||
        CAL_EN > 1 || TRIM_EN < 0 || TRIM_EN > 1) begin : g_bad_preset
        $error("jetrelock_cosim: a preset is outside its register");
    end
    if (KP_ACQ < 0 || KP_ACQ > 4095 || KI_ACQ < 0 || KI_ACQ > 4095 ||
        KP_TRK < 0 || KP_TRK > 4095 || KI_TRK < 0 || KI_TRK > 4095) begin : g_bad_gain
        $error("jetrelock_cosim: a gain is outside its 12-bit register (0 .. 4095), or not given");
    end
    if (D_NOM < 1 || TRIM_M < 1) begin : g_no_trim_parameter
        $error("jetrelock_cosim: D_NOM and TRIM_M must be given (model/cosim.tcl gives the top's)");
    end

    always_comb for (int i = 0; i < 7; i++) tdc_q[i] = din[23 - i];

    jetrelock_ctrl #(
        .BAND_PRESET(3'(BAND_PRESET)), .FINE_PRESET(8'(FINE_PRESET)),
        .KP_ACQ(12'(KP_ACQ)), .KI_ACQ(12'(KI_ACQ)), .KP_TRK(12'(KP_TRK)), .KI_TRK(12'(KI_TRK)),
        .NSEL_PRESET(2'(NSEL_PRESET)), .GEAR_EN(1'(GEAR_EN)), .SAT_STEPS(SAT_STEPS), .SAT_I(SAT_I),
        .LOCK_N(LOCK_N), .TRK_N(TRK_N), .LOL_N(LOL_N), .CAL_EN(1'(CAL_EN)),
        .TRIM_EN(1'(TRIM_EN)), .D_NOM(D_NOM), .SEARCH_M(SEARCH_M), .TRIM_M(TRIM_M)
    ) u_ctrl (
        .clk(din[26]), .rst_n(din[25]), .fbclk(din[24]), .tdc_q,
        .bb_up(din[16]), .bb_dn(din[15]), .standby(din[14]),
        .reg_en(din[13]), .reg_we(din[12]), .reg_addr(din[11:8]), .reg_wdata(din[7:0]),
        .band, .fine_t, .fine_l, .en_dco, .en_div, .nsel, .lock, .lol, .cal_fail, .reg_rdata
    );

    always_comb begin
        for (int i = 0; i < 3; i++)  dout[28 - i] = band[i];
        for (int i = 0; i < 15; i++) dout[25 - i] = fine_t[i];
        for (int i = 0; i < 4; i++)  dout[10 - i] = fine_l[i];
        dout[6] = en_dco;
        dout[5] = en_div;
        dout[4] = nsel[0];
        dout[3] = nsel[1];
        dout[2] = lock;
        dout[1] = lol;
        dout[0] = cal_fail;
    end
endmodule
