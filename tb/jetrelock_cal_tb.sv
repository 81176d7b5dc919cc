// jetrelock_cal_tb: self-checking Icarus bench of the calibration in jetrelock_ctrl (band
// search, fine preset and gain trim), open loop, with known answers.
//
// fb is made here from the logic's own DCO codes, as an ideal DCO and divider would: band b at
// fine code c runs at f = F0 + FSTEP b + KDCO (c - 128), divided by 20, with no phase noise.
// The detector inputs are held (no loop): the checks end where the loop would start.
//   1. bands at 1.55 + 0.2 b GHz, 1.2 MHz/LSB, target 2.0 GHz (N = 20): the search takes band
//      2 (1.95 GHz at code 128, nearer than band 3's 2.15); the preset is the code of 2.0 GHz,
//      128 + 50 / 1.2 = 169.7, within 8 codes (one count of the trim's 128-cycle window of both
//      fb edges is 1/256 of the frequency: 192 / D, about 6.5 codes here); D, the trim count
//      of both edges, is 2 x 128 x 192 x 1.2 MHz / 2.0 GHz = 29.5 (28 to 31); each gain in use is its
//      register times D_NOM / D, within 1% (the reset gains and D_NOM as designed; the exact
//      values are printed on a "trim:" line for measure.loopsim's test); the ring and dividers
//      are on, cal_fail low.
//   2. bands at 1.2 + 0.115 b GHz: the target lies above every band's code-128 frequency but
//      5 MHz below the top band's (band 7, 2.005 GHz), which the search takes; the preset is
//      128 - 5 / 1.2 = 123.8 (within 8 codes).
//   3. every band below the target (0.9 + 0.1 b GHz: the top band reaches 1.6 GHz at code
//      255): cal_fail rises, the ring and dividers are off, STATUS reads state 6.
// Prints "checks = N failures = M"; $fatal on any failure.
`timescale 1ns/1ps
module jetrelock_cal_tb;
    logic rst_n = 1'b1, bb_up = 1'b0, bb_dn = 1'b1;
`include "jetrelock_tb_common.svh"
    real f0 = 1.55e9, fstep = 0.2e9, kdco = 1.2e6;

    jetrelock_ctrl #(.CAL_EN(1'b1)) dut (.*);   // the reset gains and D_NOM as designed

    initial forever #5 clk = ~clk;

    // the ideal DCO and divide-by-20: fb toggles every 10 DCO periods while en_div is high
    real f;
    always begin
        f = f0 + fstep * band + kdco * (fine() - 128);
        if (en_dco && en_div) begin
            #(10.0e9 / f) fbclk = ~fbclk;
        end else begin
            fbclk = 1'b0;
            #0.1;
        end
    end

    task automatic expect_in(input string what, input real got, input real lo, input real hi);
        checks++;
        if (got < lo || got > hi) begin
            $display("FAIL %s: got %0.3f, want %0.3f .. %0.3f", what, got, lo, hi);
            fails++;
        end else $display("ok   %s: %0.3f", what, got);
    endtask

    task automatic read_reg(input logic [3:0] a, output logic [7:0] v);
        @(negedge clk); reg_en = 1'b1; reg_we = 1'b0; reg_addr = a;
        @(negedge clk); reg_en = 1'b0;
        @(negedge clk); v = reg_rdata;
    endtask

    // run a calibration from reset with the given bands; wait for RUN or FAIL
    task automatic calibrate(input real f0_in, input real fstep_in, output int cycles);
        logic [7:0] s;
        f0 = f0_in; fstep = fstep_in;
        #1 rst_n = 1'b0;                      // reset asserted by an edge
        #20 rst_n = 1'b1;
        cycles = 0;
        // the preset is loaded as the dividers restart after the trim (WDIV), and held there
        // (the loop runs from RUN on): wait for WDIV or FAIL
        do begin
            @(posedge clk); cycles++;
        end while (dut.u_seq.st != dut.u_seq.S_WDIV && dut.u_seq.st != dut.u_seq.S_FAIL &&
                   cycles < 2000);
        @(negedge clk);
    endtask

    initial begin
        int cyc;
        logic [7:0] v;
        // ---- 1 ----
        calibrate(1.55e9, 0.2e9, cyc);
        $display("case 1: %0d cycles to the loop's start", cyc);
        expect_in("case 1 band", band, 2, 2);
        expect_in("case 1 preset", fine(), 161.7, 177.7);
        expect_in("case 1 trim count D", dut.u_seq.d_meas, 28, 31);
        expect_in("case 1 KP_ACQ in use / (register * D_NOM / D)",
                  real'(dut.kp_acq) / (real'(dut.kp_acq_r) * real'(dut.u_seq.D_NOM) / dut.u_seq.d_meas),
                  0.99, 1.01);
        expect_in("case 1 KI_TRK in use / (register * D_NOM / D)",
                  real'(dut.ki_trk) / (real'(dut.ki_trk_r) * real'(dut.u_seq.D_NOM) / dut.u_seq.d_meas),
                  0.99, 1.01);
        // the exact values, for measure.loopsim's copy of the trim's arithmetic (its test)
        $display("trim: D %0d D_NOM %0d ratio %0d registers %0d %0d %0d %0d in use %0d %0d %0d %0d",
                 dut.u_seq.d_meas, dut.u_seq.D_NOM, dut.u_seq.ratio, dut.kp_acq_r, dut.ki_acq_r,
                 dut.kp_trk_r, dut.ki_trk_r, dut.kp_acq, dut.ki_acq, dut.kp_trk, dut.ki_trk);
        repeat (3) @(posedge clk);
        expect_in("case 1 en_dco, en_div, !cal_fail", int'(en_dco) + int'(en_div) + int'(!cal_fail), 3, 3);
        read_reg(4'd15, v);
        expect_in("case 1 DTRIM readback", v, dut.u_seq.d_meas, dut.u_seq.d_meas);
        // ---- 2 ----
        calibrate(1.2e9, 0.115e9, cyc);
        $display("case 2: %0d cycles to the loop's start", cyc);
        expect_in("case 2 band", band, 7, 7);
        expect_in("case 2 preset", fine(), 115.8, 131.8);
        // ---- 3: every band below the target ----
        calibrate(0.9e9, 0.1e9, cyc);
        $display("case 3: %0d cycles to the stop", cyc);
        expect_in("case 3 cal_fail", cal_fail, 1, 1);
        expect_in("case 3 ring and dividers off", int'(en_dco) + int'(en_div), 0, 0);
        read_reg(4'd11, v);
        expect_in("case 3 STATUS state", v[7:5], 6, 6);
        $display("checks = %0d failures = %0d", checks, fails);
        if (fails != 0) $fatal(1, "calibration bench: %0d failures", fails);
        $finish;
    end
endmodule
