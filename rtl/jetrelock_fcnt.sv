// jetrelock_fcnt: the feedback-edge counter that the band search, the gain trim and the wake
// frequency check read, and its crossing into the reference domain.
//
// fbclk domain: a free-running W-bit binary counter of fb's rising edges and a register of its
// Gray code, loaded from the incremented count, so that the Gray register changes one bit at
// each fb edge. Reference domain: two synchroniser flops on the Gray register (each bit may be
// caught mid-change, but only one bit changes at a time, so the synchronised word is the old or
// the new count, never a mix), then the Gray-to-binary conversion, registered: `count` is the
// number of fb edges, modulo 2^W, about 2.5 reference cycles old. A window's count is the
// difference of two readings; the latency is the same at both ends and cancels.
// fb runs at most at the DCO's highest frequency over 16: 262 MHz at the fast corner's top band
// and code (4.196 GHz on the extracted ring), against a W-bit increment and one Gray register
// (timed at 3.8 ns, and the Gray bus against one fb period: model/sta_logic.tcl).
// Reset: the fbclk-domain flops are reset by rst_n itself (asynchronous assert and release).
// In the product's build (CAL_EN 1) en_dco and en_div reset low: the dividers are held in
// their reset and fb makes no edge while rst_n is low, nor in BIAS after it, so the release
// meets a still fbclk (and a still fbclk_n). In a build without the calibration (CAL_EN 0)
// they reset high, fb runs while the logic is held, and the release comes at any time
// relative to an fb edge: at the first fb edge after it some flops may miss the release (a
// recovery violation) and take an intermediate count. The binary count then counts
// on from whatever it holds, and the Gray register, loaded from its increment at every edge,
// agrees with it again from the next edge. No window depends on those first edges: the
// sequencer stops fb (BIAS, en_div low) in the first cycles after the release, and the first
// window opens after RING and SETTLE_N cycles of counting. The reference-domain flops are reset
// by the logic's synchronised reset.
module jetrelock_fcnt #(
    parameter int W = 10
) (
    input  logic         fbclk,
    input  logic         fb_rst_n,   // rst_n
    input  logic         clk,
    input  logic         rst_n,      // the logic's synchronised reset
    output logic [W-1:0] count
);
    logic [W-1:0] bin, bin_inc, gray, s1, s2, g2b;

    assign bin_inc = bin + 1'b1;
    always_ff @(posedge fbclk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            bin  <= '0;
            gray <= '0;
        end else begin
            bin  <= bin_inc;
            gray <= bin_inc ^ (bin_inc >> 1);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1    <= '0;
            s2    <= '0;
            count <= '0;
        end else begin
            s1    <= gray;
            s2    <= s1;
            count <= g2b;
        end
    end

    // Gray to binary: bit i is the parity of the Gray bits i and above
    assign g2b[W-1] = s2[W-1];
    for (genvar i = W - 2; i >= 0; i--) begin : g_g2b
        assign g2b[i] = g2b[i+1] ^ s2[i];
    end
endmodule
