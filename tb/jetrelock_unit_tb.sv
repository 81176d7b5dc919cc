// jetrelock_unit_tb: self-checking Icarus bench of the loop path of jetrelock_ctrl with known
// answers (open loop: the detector inputs are driven, no DCO). The clock's rising edges (the
// compared edges) are at 5, 15, 25 ... ns; detector inputs change 1 ns after a rising edge,
// register-port inputs on falling edges.
//  1. decoder: perr2 = 2 * count - 7 for count 1 .. 6 (idx = count); at count 0 or 7 the
//     bang-bang sign at +-2 * SAT_STEPS (16), also against the count (the fold: count 0
//     with up is +16); with no bang-bang sign the count's side; a bubble counts by ones.
//  2. timing and size of the first update: reset released at 3 ns; the codes hold the
//     preset 136 through 14 ns and change on the rising edge at 15 ns (one cycle after the
//     compared edge at 5 ns whose sample they answer): with the bench's KP_ACQ 307 and
//     KI_ACQ 328, count 7 with up gives
//     136 + 16 * (307 * 2^7 + 328 * 2^4) / 2^17 = 141.44, code 141; count 0 with dn 130.
//  3. modulator: tracking gear only, KP_TRK 512, KI_TRK 0, error +0.5 step: the output is
//     preset + 0.25 LSB, the code is preset + 1 on exactly 10 of 40 cycles.
//  4. registers: 12-bit gain readback (low byte and high nibbles), NSEL; a CMD write leaves
//     CTRL as it was.
//  5. lock detector: lock after 16 cycles within +-2 steps; one sample outside keeps trk and
//     lock; two drop both and set lol; CMD clear lol; a preset load while locked clears lock
//     and trk without lol.
// Prints "checks = N failures = M"; $fatal on any failure.
`timescale 1ns/1ps
module jetrelock_unit_tb;
    logic rst_n = 1'b1, bb_up = 1'b0, bb_dn = 1'b1;
`include "jetrelock_tb_common.svh"

    // the acquisition gains given here (the known answers below are worked with them)
    jetrelock_ctrl #(.CAL_EN(1'b0), .KP_ACQ(12'd307), .KI_ACQ(12'd328)) dut (.*);

    // decoder alone
    logic [6:0] dq;
    logic dup, ddn;
    logic [2:0] didx;
    logic signed [5:0] dperr;
    jetrelock_perr #(.SAT_STEPS(8)) u_dec (.tdc_q(dq), .bb_up(dup), .bb_dn(ddn), .idx(didx),
                                           .perr2(dperr));

    initial begin
        #5 clk = 1'b1;
        forever #5 clk = ~clk;
    end

    // detector inputs, 1 ns after a rising edge
    task automatic det(input logic [6:0] q, input logic up, input logic dn);
        @(posedge clk); #1 tdc_q = q; bb_up = up; bb_dn = dn;
    endtask

    int ones;
    logic [7:0] r;
    initial begin
        // 1. decoder
        dup = 0; ddn = 1;
        for (int c = 1; c <= 6; c++) begin
            dq = 7'((1 << c) - 1); #0.001;
            expect_eq($sformatf("perr2 count %0d", c), dperr, 2 * c - 7);
            expect_eq($sformatf("idx count %0d", c), didx, c);
        end
        dq = 7'h7F; dup = 1; ddn = 0; #0.001 expect_eq("count 7, up", dperr, 16);
        expect_eq("idx count 7, up", didx, 7);
        dq = 7'h00; dup = 0; ddn = 1; #0.001 expect_eq("count 0, dn", dperr, -16);
        expect_eq("idx count 0, dn", didx, 0);
        dq = 7'h00; dup = 1; ddn = 0; #0.001 expect_eq("count 0 with up (fold)", dperr, 16);
        dq = 7'h7F; dup = 0; ddn = 1; #0.001 expect_eq("count 7 with dn", dperr, -16);
        dq = 7'h7F; dup = 0; ddn = 0; #0.001 expect_eq("count 7, no sign", dperr, 16);
        dq = 7'h00; dup = 1; ddn = 1; #0.001 expect_eq("count 0, no sign", dperr, -16);
        dq = 7'b0010111; dup = 0; ddn = 0; #0.001 expect_eq("bubble", dperr, 1);

        // 2. first update: timing and size (reset released at 3 ns, before any edge)
        tdc_q = 7'h7F; bb_up = 1; bb_dn = 0;
        #(2.0 - $realtime) rst_n = 1'b0;
        #1 rst_n = 1'b1;                       // now 3 ns
        #11 expect_eq("code held until the first update (14 ns)", fine(), 136);
        #2  expect_eq("code after the late sample (16 ns)", fine(), 141);
        rst_n = 0; #1; rst_n = 1;              // 17 ns; synchroniser: 25, 30; update at 35
        #1 tdc_q = 7'h00; bb_up = 0; bb_dn = 1;
        #16 expect_eq("code held through the synchroniser (34 ns)", fine(), 136);
        #2  expect_eq("code after the early sample (36 ns)", fine(), 130);

        // 3. modulator mean
        det(7'b0001111, 1, 0);
        wr(4'd0, 8'b0000_0001);                // loop on, gear off (tracking gains)
        wr(4'd7, 8'd0);                        // KP_TRK low byte
        wr(4'd8, 8'd0);                        // KI_TRK low byte
        wr(4'd10, 8'h02);                      // KP_TRK[11:8] = 2: KP_TRK = 512, KI_TRK = 0
        wr(4'd3, 8'd100);                      // FINE_PRE
        wr(4'd1, 8'b0000_0001);                // CMD: load presets
        @(negedge clk); @(negedge clk);
        ones = 0;
        for (int k = 0; k < 40; k++) begin
            @(negedge clk);
            if (fine() == 101) ones++;
            else if (fine() != 100) expect_eq("modulator code range", fine(), 100);
        end
        expect_eq("modulator: cycles at preset + 1 of 40", ones, 10);

        // 4. readback
        rd(4'd7, r);  expect_eq("readback KP_TRK low", r, 0);
        rd(4'd10, r); expect_eq("readback GAIN_HI_TRK", r, 8'h02);
        rd(4'd9, r);  expect_eq("readback GAIN_HI_ACQ (reset value)", r, {4'(328 >> 8), 4'(307 >> 8)});
        rd(4'd5, r);  expect_eq("readback KP_ACQ low (reset value)", r, 307 & 255);
        rd(4'd4, r);  expect_eq("readback NSEL", r, 1);
        expect_eq("nsel output", nsel, 1);
        rd(4'd0, r);  expect_eq("CTRL after a CMD load", r, 8'b01);

        // 5. lock detector (40+ cycles in the window so far)
        expect_eq("lock set after 40 cycles in window", lock, 1);
        rd(4'd11, r); expect_eq("STATUS: lock, trk", r & 8'h13, 8'h11);
        det(7'h7F, 1, 0); det(7'b0001111, 1, 0);   // one sample outside
        repeat (3) @(posedge clk); #1;
        expect_eq("one sample outside keeps lock", lock, 1);
        expect_eq("one sample outside sets no lol", lol, 0);
        det(7'h7F, 1, 0); det(7'h7F, 1, 0); det(7'b0001111, 1, 0);   // two outside
        repeat (2) @(posedge clk); #1;
        expect_eq("two samples outside drop lock", lock, 0);
        expect_eq("lol set", lol, 1);
        wr(4'd1, 8'b0000_0010);                // CMD: clear lol
        @(negedge clk) expect_eq("lol cleared", lol, 0);
        rd(4'd0, r); expect_eq("CTRL after a CMD clear", r, 8'b01);
        repeat (20) @(posedge clk); #1;
        expect_eq("locked again", lock, 1);
        wr(4'd1, 8'b0000_0001);                // CMD: load presets while locked
        @(negedge clk); @(negedge clk);
        expect_eq("a load clears lock", lock, 0);
        expect_eq("a load sets no lol", lol, 0);
        rd(4'd11, r); expect_eq("STATUS after the load: no trk", r & 8'h10, 0);

        $display("checks = %0d failures = %0d", checks, fails);
        if (fails != 0) $fatal(1, "unit bench: %0d failures", fails);
        $finish;
    end
endmodule
