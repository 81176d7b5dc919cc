// jetrelock_unit_tb: self-checking Icarus bench of the loop datapath of jetrelock_ctrl
// with known answers (open loop: the detector inputs are driven, no DCO).
//  1. decoder: perr2 = 2 * count - 7, extended to +-2 * SAT_STEPS when saturated with the
//     bang-bang detector agreeing; bubbles count by ones.
//  2. sign and size of the first update: count 7 with up from the preset 128 and the
//     acquisition gains 77/123 gives y = 128 + 12 * 123 / 4096 + 12 * 77 / 256 = 131.97,
//     fine code 131; count 0 with dn gives 124 (y = 124.03, no carry).
//  3. modulator: kp 64, ki 0, error +0.5 step: y = preset + 0.25, the code is preset + 1
//     on exactly 10 of 40 cycles.
//  4. register write and readback; lock after 16 cycles within +-2 steps, lol on losing it.
// Prints "checks = N failures = M"; $fatal on any failure.
`timescale 1ns/1ps
module jetrelock_unit_tb;
    logic clk = 1'b0, rst_n = 1'b0, fbclk = 1'b0, bb_up = 1'b0, bb_dn = 1'b0, standby = 1'b0;
    logic [6:0] tdc_q = 7'b0001111;
    logic reg_en = 1'b0, reg_we = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [2:0] band;
    logic [14:0] fine_t;
    logic [3:0] fine_l;
    logic en_dco, en_div, lock, lol, cal_fail;
    logic [1:0] nsel;
    logic [7:0] reg_rdata;
    int checks = 0, fails = 0;

    jetrelock_ctrl dut (.*);

    // decoder alone, with a bubble case
    logic [6:0] dq;
    logic dup, ddn;
    logic signed [5:0] dperr;
    jetrelock_perr #(.SAT_STEPS(6)) u_dec (.tdc_q(dq), .bb_up(dup), .bb_dn(ddn), .perr2(dperr));

    always #5 clk = ~clk;

    task automatic expect_eq(input string what, input int got, input int want);
        checks++;
        if (got != want) begin
            $display("FAIL %s: got %0d, want %0d", what, got, want);
            fails++;
        end
    endtask

    function automatic int fine();
        int n = 0;
        for (int i = 0; i < 15; i++) n += fine_t[i];
        return 16 * n + fine_l;
    endfunction

    task automatic wr(input logic [3:0] a, input logic [7:0] d);
        @(posedge clk); reg_en = 1; reg_we = 1; reg_addr = a; reg_wdata = d;
        @(posedge clk); reg_en = 0; reg_we = 0;
    endtask

    task automatic rd(input logic [3:0] a, output logic [7:0] d);
        @(posedge clk); reg_en = 1; reg_we = 0; reg_addr = a;
        @(posedge clk); reg_en = 0; d = reg_rdata;
    endtask

    int ones;
    logic [7:0] r;
    initial begin
        // 1. decoder
        dup = 0; ddn = 0;
        for (int c = 0; c <= 7; c++) begin
            dq = 7'((1 << c) - 1); #1;
            expect_eq($sformatf("perr2 count %0d", c), dperr, 2 * c - 7);
        end
        dq = 7'h7F; dup = 1; #1 expect_eq("perr2 saturated late", dperr, 12);
        dq = 7'h00; dup = 0; ddn = 1; #1 expect_eq("perr2 saturated early", dperr, -12);
        dq = 7'h00; dup = 1; ddn = 0; #1 expect_eq("perr2 count 0 with up", dperr, -7);
        dq = 7'b0010111; dup = 0; ddn = 0; #1 expect_eq("perr2 bubble", dperr, 1);

        // 2. first update from the preset
        tdc_q = 7'h7F; bb_up = 1; bb_dn = 0;
        #12 rst_n = 1;                         // before the falling edge at 15 ns
        @(negedge clk); #1 expect_eq("code after late sample", fine(), 131);
        rst_n = 0; #1; tdc_q = 7'h00; bb_up = 0; bb_dn = 1;
        @(posedge clk); rst_n = 1;
        @(negedge clk); #1 expect_eq("code after early sample", fine(), 124);

        // 3. modulator mean
        tdc_q = 7'b0001111; bb_up = 0; bb_dn = 0;
        wr(4'd0, 8'b0000_0001);                // loop on, gear off (tracking gains)
        wr(4'd5, 8'd64);                       // KP_TRK
        wr(4'd6, 8'd0);                        // KI_TRK
        wr(4'd2, 8'd100);                      // FINE_PRE
        wr(4'd0, 8'b0000_0101);                // load presets
        @(negedge clk); @(negedge clk);
        ones = 0;
        for (int k = 0; k < 40; k++) begin
            @(negedge clk); #1;
            if (fine() == 101) ones++;
            else if (fine() != 100) expect_eq("modulator code range", fine(), 100);
        end
        expect_eq("modulator: cycles at preset + 1 of 40", ones, 10);

        // 4. readback, lock, loss of lock
        rd(4'd5, r); expect_eq("readback KP_TRK", r, 64);
        rd(4'd7, r); expect_eq("readback NSEL", r, 1);
        expect_eq("nsel output", nsel, 1);
        expect_eq("lock set after 40 cycles in window", lock, 1);
        tdc_q = 7'h7F; bb_up = 1;              // saturated: out of window
        @(negedge clk); @(negedge clk); @(negedge clk); #1;
        expect_eq("lock dropped", lock, 0);
        expect_eq("lol set", lol, 1);
        wr(4'd0, 8'b0000_1001);                // clear lol
        @(negedge clk); #1 expect_eq("lol cleared", lol, 0);

        $display("checks = %0d failures = %0d", checks, fails);
        if (fails != 0) $fatal(1, "unit bench: %0d failures", fails);
        $finish;
    end
endmodule
