// jetrelock_perr: phase-error decoder.
//
// The TDC gives a 7-bit thermometer q whose count of ones rises with t(fb) - t(ref)
// (architecture and interface conventions, "Signal conventions"). The phase error in TDC steps is count - 3.5;
// it is returned in half steps, perr2 = 2 * count - 7, so it stays an integer
// (-7, -5, ... +7). Where the TDC saturates (count 0 or 7) and the bang-bang detector
// agrees with the sign, the error is extended to +-SAT_STEPS steps so that large errors
// pull harder than the TDC range alone would (up = feedback late = positive error).
// Counting ones, not finding the edge, makes a bubble in the code cost at most one step.
// Purely combinational: the caller samples it on the falling edge of clk.
module jetrelock_perr #(
    parameter int SAT_STEPS = 6            // extended error, in TDC steps, 4 .. 7
) (
    input  logic [6:0]        tdc_q,
    input  logic              bb_up,
    input  logic              bb_dn,
    output logic signed [5:0] perr2        // phase error in half TDC steps
);
    logic [2:0] count;
    always_comb begin
        count = '0;
        for (int i = 0; i < 7; i++) count = count + {2'b00, tdc_q[i]};
    end

    always_comb begin
        if (count == 3'd7 && bb_up && !bb_dn)
            perr2 = 6'(2 * SAT_STEPS);
        else if (count == 3'd0 && bb_dn && !bb_up)
            perr2 = -6'(2 * SAT_STEPS);
        else
            perr2 = $signed({2'b00, count, 1'b0}) - 6'sd7;
    end
endmodule
