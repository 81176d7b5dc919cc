// jetrelock_perr: phase-error decoder.
//
// The TDC gives a 7-bit thermometer q whose count of ones rises with t(fb) - t(ref)
// (architecture and interface conventions, "Signal conventions"). Inside the TDC's range
// (count 1 .. 6) the phase error in TDC steps is count - 3.5, returned in half steps:
// perr2 = 2 * count - 7 (-5, -3, -1, +1, +3, +5).
// At count 0 or 7 the code says only that the TDC's range is passed, and beyond about half
// a reference period it folds (a feedback edge late into ref-low reads count 0). There the
// bang-bang detector's sign decides, whatever the count says: perr2 = +2 * SAT_STEPS when
// up (feedback late), -2 * SAT_STEPS when dn. Where the bang-bang detector gives no sign
// (up == dn, not a state of a working detector) the count's side is taken.
// Counting ones, not finding the edge, makes a bubble in the code cost at most one step.
//
// The decoder has eight outcomes; idx numbers them for the loop filter, which computes
// the next code for each outcome ahead of the sample (jetrelock_lf):
//   idx   0      1   2   3   4   5   6   7
//   perr2 -2S    -5  -3  -1  +1  +3  +5  +2S
// Purely combinational, on the detector's levels as they arrive: jetrelock_ctrl registers its
// outcome on the falling edge of clk (the sampling flops).
module jetrelock_perr #(
    parameter int SAT_STEPS = 8            // saturated error, in TDC steps, 4 .. 15
) (
    input  logic [6:0]        tdc_q,
    input  logic              bb_up,
    input  logic              bb_dn,
    output logic [2:0]        idx,
    output logic signed [5:0] perr2        // phase error in half TDC steps
);
    if (SAT_STEPS < 4 || SAT_STEPS > 15) begin : g_bad_parameter
        $error("jetrelock_perr: SAT_STEPS must be 4 .. 15 (perr2 is 6 bits signed)");
    end

    logic [2:0] count;
    logic       late;
    // count of ones as a balanced tree (two 3-bit sums, then one add): it lies on the path
    // from the detector's outputs to the sampling flops
    logic [1:0] c_lo, c_hi;
    assign c_lo  = 2'(tdc_q[0]) + 2'(tdc_q[1]) + 2'(tdc_q[2]);
    assign c_hi  = 2'(tdc_q[3]) + 2'(tdc_q[4]) + 2'(tdc_q[5]);
    assign count = 3'(c_lo) + 3'(c_hi) + 3'(tdc_q[6]);

    assign late = (bb_up != bb_dn) ? bb_up : (count == 3'd7);
    assign idx  = (count == 3'd0 || count == 3'd7) ? (late ? 3'd7 : 3'd0) : count;

    always_comb begin
        case (idx)
            3'd0:    perr2 = -6'(2 * SAT_STEPS);
            3'd7:    perr2 = 6'(2 * SAT_STEPS);
            default: perr2 = $signed({2'b00, idx, 1'b0}) - 6'sd7;
        endcase
    end
endmodule
