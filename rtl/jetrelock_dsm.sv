// jetrelock_dsm: one outcome of the loop filter: the first-order delta-sigma modulator's
// step on the fine code and the split of that code into the DAC's lines.
//
// For one decoder outcome (one value of the phase error) it forms the sum
//   s = I + acc + sign * tc          (units 2^-FI LSB; I the integrator, acc the modulator's
//                                     fractional accumulator, tc the filter's table entry)
// whose integer part is the next fine code and whose FI fractional bits are the next
// accumulator: the carry of the fraction adds one LSB, so the mean code equals the filter's
// output I + Kp e (first-order delta-sigma). The code is clamped to 0 .. 255. It also forms
// the integrator's next value clamp(I + sign * ti), 0 .. 2^(8+FI) - 1 (no wind-up).
// Fine code c drives t[i] = (i < c / 16) for i = 0 .. 14 (the thermometer fills from t0) and
// l = c mod 16 (architecture and interface conventions, "Signal conventions").
// Purely combinational: jetrelock_lf instantiates one for each of the decoder's eight
// outcomes and registers the one that the sampled detector selects.
module jetrelock_dsm #(
    parameter int FI = 17,                 // fractional bits of I and acc
    parameter int WT = 25                  // width of the table entries
) (
    input  logic [8+FI-1:0] integ,
    input  logic [8+FI:0]   base,          // I + acc, formed once for all outcomes
    input  logic [WT-1:0]   tc,            // (Kp + Ki) * |perr2| in 2^-FI LSB
    input  logic [WT-1:0]   ti,            // Ki * |perr2| in 2^-FI LSB
    input  logic            neg,           // phase error negative (feedback early)
    output logic [7:0]      code,
    output logic [14:0]     fine_t,
    output logic [3:0]      fine_l,
    output logic [FI-1:0]   acc_next,
    output logic [8+FI-1:0] integ_next
);
    localparam int WS = 8 + FI + 2;        // signed sum width

    logic signed [WS-1:0] s, t, i_s;
    logic                 t_neg, t_over, i_neg, i_over;

    assign s      = $signed(WS'(base));
    assign t      = neg ? s - $signed(WS'(tc)) : s + $signed(WS'(tc));
    assign i_s    = neg ? $signed(WS'(integ)) - $signed(WS'(ti))
                        : $signed(WS'(integ)) + $signed(WS'(ti));
    assign t_neg  = t[WS-1];
    assign t_over = t[WS-2];                       // t >= 256 (t < 2^(WS-2) by the widths)
    assign i_neg  = i_s[WS-1];
    assign i_over = i_s[WS-2];                     // i_s > IMAX
    assign code       = t_neg ? 8'd0 : t_over ? 8'hFF : t[8+FI-1:FI];
    assign integ_next = i_neg ? '0 : i_over ? {(8+FI){1'b1}} : i_s[8+FI-1:0];
    assign acc_next   = t[FI-1:0];

    for (genvar i = 0; i < 15; i++) begin : g_therm
        assign fine_t[i] = (4'(i) < code[7:4]);
    end
    assign fine_l = code[3:0];
endmodule
