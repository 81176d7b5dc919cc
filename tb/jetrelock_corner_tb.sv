// jetrelock_corner_tb: the calibration of jetrelock_ctrl (its own defaults, the calibration on
// at reset) against an ideal DCO with a corner's band table, for the logic bench's checks of the
// band, the trim count and the scaled gains (measure/logiccheck.py, case `corner`).
//
// Band b at fine code c runs at fb_b + kb_b (c - 128), divided by N (a square wave, no phase
// noise); the table and N come as plusargs: +fb0=HZ .. +fb7=HZ +kb0=HZ .. +kb7=HZ +ndiv=N
// (+nsel is set from N). The detector's inputs are held (no loop): the run ends where the loop
// would start (WDIV after the trim), or at cal_fail. Prints one line
//   corner: band B preset P D D ratio R registers KP KI KP KI in use KP KI KP KI cal_fail F cycles C
// (a missing plusarg or no end within 3000 cycles prints "FAIL ..." and ends with $fatal).
`timescale 1ns/1ps
module jetrelock_corner_tb;
    logic rst_n = 1'b1, bb_up = 1'b0, bb_dn = 1'b1;
`include "jetrelock_tb_common.svh"
    real fb [8];
    real kb [8];
    int  ndiv;

    jetrelock_ctrl #(.CAL_EN(1'b1)) dut (.*);

    initial forever #5 clk = ~clk;

    real f, x, y;
    initial begin
        for (int b = 0; b < 8; b++) begin
            if (!$value$plusargs($sformatf("fb%0d=%%f", b), x) ||
                !$value$plusargs($sformatf("kb%0d=%%f", b), y)) begin
                $display("FAIL corner: no +fb%0d or +kb%0d", b, b);
                $fatal(1, "corner bench: plusargs");
            end
            fb[b] = x; kb[b] = y;
        end
        if (!$value$plusargs("ndiv=%d", ndiv) || !(ndiv == 16 || ndiv == 20 || ndiv == 24)) begin
            $display("FAIL corner: +ndiv must be 16, 20 or 24");
            $fatal(1, "corner bench: plusargs");
        end
    end
    always begin
        #0.01;
        f = fb[band] + kb[band] * (fine() - 128);
        if (en_dco && en_div && f > 0) begin
            #(0.5e9 * ndiv / f) fbclk = ~fbclk;
        end else begin
            fbclk = 1'b0;
            #0.1;
        end
    end

    initial begin
        int cyc;
        // reset asserted by an edge (the fb domain's flops reset asynchronously by it)
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        // N: NSEL 00 /4, 01 /5, 10 /6 after the CML /4
        wr(4'd4, 8'((ndiv / 4) - 4));
        cyc = 0;
        do begin
            @(posedge clk); cyc++;
        end while (dut.u_seq.st != dut.u_seq.S_WDIV && dut.u_seq.st != dut.u_seq.S_FAIL &&
                   cyc < 3000);
        @(negedge clk);
        if (cyc >= 3000) begin
            $display("FAIL corner: no end of the calibration within 3000 cycles");
            $fatal(1, "corner bench: no end");
        end
        $display("corner: band %0d preset %0d D %0d ratio %0d registers %0d %0d %0d %0d in use %0d %0d %0d %0d cal_fail %0d cycles %0d",
                 band, fine(), dut.u_seq.d_meas, dut.u_seq.ratio, dut.kp_acq_r, dut.ki_acq_r,
                 dut.kp_trk_r, dut.ki_trk_r, dut.kp_acq, dut.ki_acq, dut.kp_trk, dut.ki_trk,
                 cal_fail, cyc);
        $finish;
    end
endmodule
