// jetrelock_lf: proportional-integral digital loop filter.
//
// Units: perr2 is the phase error in half TDC steps. The filter output y is the fine code
// in LSB with FRAC = 12 fractional bits (Q8.12), y = I + kp * perr2 / 256, where the
// integrator I is updated in the same cycle, I += ki * perr2 / 4096. Thus
//   proportional gain Kp [LSB per TDC step]          = kp / 128
//   integral gain     Ki [LSB per TDC step per cycle] = ki / 2048.
// Integrator and output are clamped to the fine range 0 .. 255 + 4095/4096 (no wind-up).
// State changes on the falling edge of clk (the detector's sampling edge).
// hold freezes the integrator (standby); load sets it to the preset code (reset, wake, and
// later the band search and gain trim).
module jetrelock_lf #(
    parameter logic [7:0] FINE_PRESET = 8'd128
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,        // 1: track; 0: hold the integrator
    input  logic              load,       // load the integrator from preset
    input  logic [7:0]        preset,
    input  logic signed [5:0] perr2,
    input  logic [7:0]        kp,
    input  logic [7:0]        ki,
    output logic [19:0]       y,          // Q8.12 code, combinational, for the modulator
    output logic [7:0]        int_code    // integer part of the integrator, for readback
);
    localparam int W = 23;                                   // signed working width
    localparam logic signed [W-1:0] YMAX = W'(20'hFFFFF);    // 255 + 4095/4096

    logic signed [W-1:0] integ, i_next, p_term;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [W-1:0] y_s;               // clamped to 0 .. YMAX: the top bits are 0
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [14:0]  kp_m, ki_m;

    assign kp_m = $signed({7'b0, kp}) * 15'(perr2);
    assign ki_m = $signed({7'b0, ki}) * 15'(perr2);

    function automatic logic signed [W-1:0] clamp(input logic signed [W-1:0] v);
        if (v < 0)         return '0;
        else if (v > YMAX) return YMAX;
        else               return v;
    endfunction

    always_comb begin
        i_next = clamp(integ + W'(ki_m));
        p_term = W'(kp_m) <<< 4;                           // kp/256 per half step in Q.12
        y_s    = run ? clamp(i_next + p_term) : integ;
    end
    assign y        = y_s[19:0];
    assign int_code = integ[19:12];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)    integ <= W'({FINE_PRESET, 12'h000});
        else if (load) integ <= W'({preset, 12'h000});
        else if (run)  integ <= i_next;
    end
endmodule
