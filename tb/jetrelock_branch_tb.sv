// jetrelock_branch_tb: self-checking Icarus bench of the sequencer's failure branches and of the
// state that standby holds, with known answers (jetrelock_ctrl with its own defaults, the
// calibration on at reset).
//
// fb comes from an ideal DCO and divide-by-20 made from the logic's own codes, as in
// jetrelock_cal_tb: band b at fine code c runs at 1.55 + 0.2 b GHz + kdco (c - 128) (band 2,
// 1.95 GHz at code 128, is the search's answer at 2.0 GHz). The detector's inputs are set here,
// 1 ns after each reference edge, to what each case needs (no loop):
//   1. trim gain out of range: kdco 0.05 MHz/LSB, so the trim's count of both fb edges is
//      2 x 128 x 192 x 0.05 MHz / 2.0 GHz = 1.2, below D_MIN (4): cal_fail, ring and dividers
//      off, STATUS state 6, DTRIM reads the count (0 .. 3).
//   2. a scaled gain saturated: KP_ACQ written 4095 before the trim, kdco 1.0 MHz/LSB (D about
//      25, R = 256 x 37 / D about 379): KP_ACQ in use 4095 (4095 R / 256 passes 12 bits), the
//      other three K_reg R / 256 (truncated), the loop starts (no cal_fail).
//   3. a code at its rail, twice: the detector held at count 0 with dn (feedback early, -8
//      steps) from the loop's start: the integrator falls to code 0; 4 cycles there while
//      unlocked start a new band search (STATUS state 2, no cal_fail, the integrator at 0 when
//      it starts); the same after that search is the second failure before lock: cal_fail,
//      ring and dividers off.
//   4. the lock timeout, twice: the detector alternates +8 and -8 steps each cycle (count 7
//      with up, count 0 with dn): never within the lock window, the integrator stays off its
//      rails; 255 cycles after the loop's start (LOCK_MAX) a new band search starts (the
//      integrator between its rails then); the second timeout is cal_fail.
//   5. standby: the detector at count 4 (+0.5 step) so that the loop locks and its integrator
//      keeps moving; after the learning restart's lock, standby: through SLEEP, WAKE, WDIV and
//      COMP the integrator, the modulator's accumulator and the band keep the values they had
//      when the loop stopped, the code its value through SLEEP; the loop then runs on from
//      them (the first update in RUN moves the integrator by the one table step of the +0.5
//      step sample, Ki x 1 half step). Asleep, the loop filter's gated clock (clk_g) makes no
//      edge while the register port still reads the held code (FINE).
//   6. standby during the learning restart's pull-in: standby raised as the pull-in's sum starts
//      (before its lock): asleep, the learning is still pending and no offset is valid; after
//      the wake the learning restart runs again at the next lock and the offset becomes valid.
//   7. CMD calibrate written during the band search (a state that does not take it): held,
//      and taken when the sequencer reaches RUN (BIAS within a few cycles of RUN), once.
//   8. a gain written after the calibration: KI_TRK's low byte written in RUN (the register
//      384): within 6 cycles the gain in use is 384 R / 256 (the trim's R); CTRL trim_en
//      cleared: the four gains in use are the registers; set again: the trimmed values.
// Prints "checks = N failures = M"; $fatal on any failure.
`timescale 1ns/1ps
module jetrelock_branch_tb;
    logic rst_n = 1'b1, bb_up = 1'b0, bb_dn = 1'b1;
`include "jetrelock_tb_common.svh"
    real f0 = 1.55e9, fstep = 0.2e9, kdco = 1.2e6;
    int  det_mode = 0;                 // 0: count 4; 1: count 0, dn; 2: alternate 7 up, 0 dn

    jetrelock_ctrl #(.CAL_EN(1'b1)) dut (.*);

    initial forever #5 clk = ~clk;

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

    // the detector, 1 ns after each reference edge
    logic alt = 1'b0;
    always @(posedge clk) begin
        #1;
        alt = !alt;
        case (det_mode)
            1: begin tdc_q = 7'h00; bb_up = 1'b0; bb_dn = 1'b1; end
            2: if (alt) begin tdc_q = 7'h7F; bb_up = 1'b1; bb_dn = 1'b0; end
               else     begin tdc_q = 7'h00; bb_up = 1'b0; bb_dn = 1'b1; end
            default: begin tdc_q = 7'b0001111; bb_up = 1'b1; bb_dn = 1'b0; end
        endcase
    end

    task automatic expect_in(input string what, input real got, input real lo, input real hi);
        checks++;
        if (got < lo || got > hi) begin
            $display("FAIL %s: got %0.3f, want %0.3f .. %0.3f", what, got, lo, hi);
            fails++;
        end else $display("ok   %s: %0.3f", what, got);
    endtask

    // the gated clock's rising edges (the loop filter's and the counters' reference side)
    int gclk_n = 0;
    always @(posedge dut.clk_g) gclk_n++;

    // wait (at most n rising edges) until the sequencer decides on a new band search (recal, in
    // RUN, the cycle before it leaves); returns the edges waited
    task automatic wait_recal(input int n, output int cyc);
        cyc = 0;
        while (!dut.u_seq.recal && cyc < n) begin @(posedge clk); #0.1; cyc++; end
    endtask
    // wait (at most n rising edges) until the sequencer is in state s; returns the edges waited
    task automatic wait_state(input int s, input int n, output int cyc);
        cyc = 0;
        while (int'(dut.u_seq.st) != s && cyc < n) begin @(posedge clk); cyc++; end
        #0.1;
    endtask

    initial begin
        int c0, c1, c2;
        logic [7:0] v;
        int i_sleep, a_sleep, b_sleep, code_sleep, held;
        // ---- 1: trim count below D_MIN ----
        kdco = 0.05e6; det_mode = 0;
        #1 rst_n = 1'b0;                      // reset asserted by an edge
        #20 rst_n = 1'b1;
        wait_state(dut.u_seq.S_FAIL, 3000, c0);
        $display("case 1: %0d cycles to the stop", c0);
        repeat (2) @(posedge clk);
        expect_in("case 1 cal_fail", cal_fail, 1, 1);
        expect_in("case 1 ring and dividers off", int'(en_dco) + int'(en_div), 0, 0);
        rd(4'd11, v); expect_in("case 1 STATUS state", v[7:5], 6, 6);
        rd(4'd15, v); expect_in("case 1 DTRIM (below D_MIN)", v, 0, 3);

        // ---- 2: KP_ACQ written 4095, saturated after the scale ----
        kdco = 1.0e6; det_mode = 0;
        rst_n = 1'b0; #20 rst_n = 1'b1;
        repeat (3) @(posedge clk);             // the reset synchroniser's release
        wr(4'd5, 8'hFF); wr(4'd9, {4'(448 >> 8), 4'hF});
        wait_state(dut.u_seq.S_WDIV, 3000, c0);
        $display("case 2: %0d cycles to the loop's start, D %0d, R %0d", c0, dut.u_seq.d_meas,
                 dut.u_seq.ratio);
        expect_in("case 2 KP_ACQ register", dut.kp_acq_r, 4095, 4095);
        expect_in("case 2 KP_ACQ in use (saturated)", dut.kp_acq, 4095, 4095);
        expect_in("case 2 KI_ACQ in use = K_reg R / 256", dut.ki_acq,
                  (448 * int'(dut.u_seq.ratio)) >> 8, (448 * int'(dut.u_seq.ratio)) >> 8);
        expect_in("case 2 KP_TRK in use = K_reg R / 256", dut.kp_trk,
                  (int'(dut.kp_trk_r) * int'(dut.u_seq.ratio)) >> 8,
                  (int'(dut.kp_trk_r) * int'(dut.u_seq.ratio)) >> 8);
        expect_in("case 2 trim count D", dut.u_seq.d_meas, 22, 27);
        expect_in("case 2 no cal_fail", cal_fail, 0, 0);

        // ---- 3: a code at its rail, twice ----
        kdco = 1.2e6; det_mode = 1;
        rst_n = 1'b0; #20 rst_n = 1'b1;
        wait_state(dut.u_seq.S_RUN, 3000, c0);
        wait_recal(1000, c1);
        $display("case 3: loop started after %0d cycles, new search decided %0d cycles later", c0, c1);
        expect_in("case 3 the integrator at code 0 at the decision", dut.int_code, 0, 0);
        expect_in("case 3 4 cycles at the rail", dut.u_seq.rail_cnt, 3, 3);
        @(posedge clk); #0.1;
        expect_in("case 3 a new band search after the rail", int'(dut.u_seq.st),
                  int'(dut.u_seq.S_SRCH), int'(dut.u_seq.S_SRCH));
        expect_in("case 3 no cal_fail after the first", cal_fail, 0, 0);
        expect_in("case 3 not before the 4 rail cycles (rail reached by ramp)", c1, 20, 254);
        wait_state(dut.u_seq.S_FAIL, 3000, c2);
        $display("case 3: cal_fail %0d cycles after the new search began", c2);
        repeat (2) @(posedge clk);
        expect_in("case 3 second failure: cal_fail", cal_fail, 1, 1);
        expect_in("case 3 ring and dividers off", int'(en_dco) + int'(en_div), 0, 0);

        // ---- 4: the lock timeout, twice ----
        det_mode = 2;
        rst_n = 1'b0; #20 rst_n = 1'b1;
        wait_state(dut.u_seq.S_RUN, 3000, c0);
        wait_recal(1000, c1);
        $display("case 4: loop started after %0d cycles, new search decided %0d cycles later", c0, c1);
        expect_in("case 4 the decision at the timeout (LOCK_MAX 255 after WDIV)", c1, 253, 256);
        expect_in("case 4 the lock timer run out", dut.u_seq.lk_tmr, 0, 0);
        expect_in("case 4 the integrator off its rails then", dut.int_code, 1, 254);
        @(posedge clk); #0.1;
        expect_in("case 4 a new band search", int'(dut.u_seq.st), int'(dut.u_seq.S_SRCH),
                  int'(dut.u_seq.S_SRCH));
        expect_in("case 4 lock never high", lock, 0, 0);
        expect_in("case 4 no cal_fail after the first", cal_fail, 0, 0);
        wait_state(dut.u_seq.S_FAIL, 3000, c2);
        repeat (2) @(posedge clk);
        expect_in("case 4 second timeout: cal_fail", cal_fail, 1, 1);
        expect_in("case 4 ring and dividers off", int'(en_dco) + int'(en_div), 0, 0);

        // ---- 5: the state standby holds ----
        det_mode = 0;
        rst_n = 1'b0; #20 rst_n = 1'b1;
        wait_state(dut.u_seq.S_RUN, 3000, c0);
        // the first lock, the learning restart and its lock, a_valid set
        c1 = 0;
        while (!dut.u_seq.a_valid && c1 < 3000) begin @(posedge clk); c1++; end
        repeat (20) @(posedge clk);
        expect_in("case 5 locked before standby", lock, 1, 1);
        @(negedge clk); standby = 1'b1;
        wait_state(dut.u_seq.S_SLEEP, 10, c2);
        i_sleep = dut.u_lf.integ; a_sleep = dut.u_lf.acc; b_sleep = band; code_sleep = fine();
        held = 1;
        @(posedge clk); #0.1;
        c1 = gclk_n;
        repeat (40) begin
            @(posedge clk); #0.1;
            if (dut.u_lf.integ != i_sleep || dut.u_lf.acc != a_sleep || band != b_sleep ||
                fine() != code_sleep) held = 0;
        end
        expect_in("case 5 integrator, accumulator, band and code held asleep", held, 1, 1);
        expect_in("case 5 ring and dividers off asleep", int'(en_dco) + int'(en_div), 0, 0);
        expect_in("case 5 the gated clock stopped asleep (edges in 40 cycles)", gclk_n - c1, 0, 0);
        rd(4'd12, v); expect_in("case 5 FINE read asleep: the held code", v, code_sleep, code_sleep);
        @(negedge clk); standby = 1'b0;
        held = 1;
        c2 = 0;
        while (int'(dut.u_seq.st) != int'(dut.u_seq.S_RUN) && c2 < 100) begin
            @(posedge clk); #0.1; c2++;
            if (dut.u_lf.integ != i_sleep || dut.u_lf.acc != a_sleep || band != b_sleep) held = 0;
        end
        expect_in("case 5 integrator, accumulator, band held through WAKE, WDIV, COMP", held, 1, 1);
        expect_in("case 5 back in RUN", int'(dut.u_seq.st), int'(dut.u_seq.S_RUN),
                  int'(dut.u_seq.S_RUN));
        @(posedge clk); #0.1;
        expect_in("case 5 the first update moves the integrator by Ki x 1 half step",
                  int'(dut.u_lf.integ) - i_sleep, int'(dut.u_lf.ti[0]), int'(dut.u_lf.ti[0]));
        expect_in("case 5 no cal_fail", cal_fail, 0, 0);

        // ---- 6: standby during the learning restart's pull-in ----
        det_mode = 0;
        rst_n = 1'b0; #20 rst_n = 1'b1;
        c1 = 0;
        while (!dut.u_seq.acc_on && c1 < 3000) begin @(posedge clk); c1++; end
        $display("case 6: the learning restart's sum started %0d cycles after reset", c1);
        @(negedge clk); standby = 1'b1;
        wait_state(dut.u_seq.S_SLEEP, 10, c2);
        expect_in("case 6 asleep before the pull-in's lock", int'(dut.u_seq.st),
                  int'(dut.u_seq.S_SLEEP), int'(dut.u_seq.S_SLEEP));
        expect_in("case 6 asleep: the learning pending again, no offset valid",
                  int'(dut.u_seq.learn_pending) + 2 * int'(dut.u_seq.a_valid), 1, 1);
        repeat (10) @(posedge clk);
        @(negedge clk); standby = 1'b0;
        c2 = 0;
        while (!dut.u_seq.a_valid && c2 < 1000) begin @(posedge clk); c2++; end
        $display("case 6: the offset learned %0d cycles after the wake", c2);
        expect_in("case 6 the offset learned after the wake", dut.u_seq.a_valid, 1, 1);

        // ---- 7: CMD calibrate written during the band search ----
        rst_n = 1'b0; #20 rst_n = 1'b1;
        wait_state(dut.u_seq.S_SRCH, 100, c0);
        repeat (10) @(posedge clk);
        wr(4'd1, 8'h04);
        wait_state(dut.u_seq.S_RUN, 3000, c1);
        c2 = 0;
        while (int'(dut.u_seq.st) != int'(dut.u_seq.S_BIAS) && c2 < 20) begin
            @(posedge clk); #0.1; c2++;
        end
        $display("case 7: calibrate written in the search: RUN after %0d cycles, BIAS %0d later", c1, c2);
        expect_in("case 7 the held calibrate taken on reaching RUN", int'(dut.u_seq.st),
                  int'(dut.u_seq.S_BIAS), int'(dut.u_seq.S_BIAS));
        wait_state(dut.u_seq.S_RUN, 3000, c1);
        held = 1;
        repeat (50) begin
            @(posedge clk); #0.1;
            if (int'(dut.u_seq.st) == int'(dut.u_seq.S_BIAS)) held = 0;
        end
        expect_in("case 7 taken once: the second calibration's RUN stays", held, 1, 1);

        // ---- 8: a gain written after the calibration ----
        kdco = 1.0e6; det_mode = 0;
        rst_n = 1'b0; #20 rst_n = 1'b1;
        wait_state(dut.u_seq.S_RUN, 3000, c0);
        repeat (20) @(posedge clk);
        wr(4'd8, 8'h80);                       // KI_TRK = 0x100 | 0x80 = 384
        repeat (6) @(posedge clk); #0.1;
        $display("case 8: R %0d, KI_TRK register %0d, in use %0d", dut.u_seq.ratio,
                 dut.ki_trk_r, dut.ki_trk);
        expect_in("case 8 KI_TRK register written", dut.ki_trk_r, 384, 384);
        expect_in("case 8 KI_TRK in use = 384 R / 256", dut.ki_trk,
                  (384 * int'(dut.u_seq.ratio)) >> 8, (384 * int'(dut.u_seq.ratio)) >> 8);
        expect_in("case 8 KP_ACQ in use still K_reg R / 256", dut.kp_acq,
                  (int'(dut.kp_acq_r) * int'(dut.u_seq.ratio)) >> 8,
                  (int'(dut.kp_acq_r) * int'(dut.u_seq.ratio)) >> 8);
        wr(4'd0, 8'h07);                       // trim_en = 0 (loop_en, gear_en, cal_en kept)
        @(posedge clk); #0.1;
        expect_in("case 8 trim_en 0: the gains in use are the registers",
                  int'(dut.kp_acq == dut.kp_acq_r && dut.ki_acq == dut.ki_acq_r &&
                       dut.kp_trk == dut.kp_trk_r && dut.ki_trk == dut.ki_trk_r), 1, 1);
        wr(4'd0, 8'h0F);                       // trim_en = 1 again
        @(posedge clk); #0.1;
        expect_in("case 8 trim_en 1 again: KI_TRK in use 384 R / 256", dut.ki_trk,
                  (384 * int'(dut.u_seq.ratio)) >> 8, (384 * int'(dut.u_seq.ratio)) >> 8);
        expect_in("case 8 no cal_fail", cal_fail, 0, 0);
        $display("checks = %0d failures = %0d", checks, fails);
        if (fails != 0) $fatal(1, "branch bench: %0d failures", fails);
        $finish;
    end
endmodule
