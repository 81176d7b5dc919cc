// jetrelock_regs_tb: self-checking Icarus bench of jetrelock_ctrl's register port: every
// read-write register written with two patterns and read back, the read-only registers' reset
// values, CMD's strobes (a write to CMD leaves CTRL and the presets alone and reads 0), NSEL's
// 11 written as 10, and STATUS's sequencer state. Built without the calibration at reset
// (CAL_EN 0), so that the reads are not raced by a band search. The register port is driven on
// falling edges, and so is standby; reg_rdata is valid after the next rising edge. rst_n is
// asserted 1 ns after time 0 (from unknown), so that its falling edge resets every flop, the
// reset synchroniser's included, in the RTL as in the cell models.
// Prints "checks = N failures = M"; $fatal on any failure.
`timescale 1ns/1ps
module jetrelock_regs_tb;
    logic rst_n, bb_up = 1'b0, bb_dn = 1'b1;
`include "jetrelock_tb_common.svh"

    jetrelock_ctrl #(.CAL_EN(1'b0), .BAND_PRESET(3'd5), .FINE_PRESET(8'd136)) dut (.*);
    initial forever #5 clk = ~clk;


    initial #1 rst_n = 1'b0;

    initial begin
        logic [7:0] v;
        #22 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        // read-write registers and their widths
        for (int p = 0; p < 2; p++) begin
            logic [7:0] pat;
            pat = p ? 8'hA5 : 8'h5A;
            wr(4'd2, pat); rd(4'd2, v); expect_eq("BAND_PRE", v, pat & 8'h07);
            wr(4'd3, pat); rd(4'd3, v); expect_eq("FINE_PRE", v, pat);
            for (int a = 5; a <= 10; a++) begin
                wr(4'(a), pat); rd(4'(a), v); expect_eq($sformatf("gain register %0d", a), v, pat);
            end
        end
        wr(4'd4, 8'h03); rd(4'd4, v); expect_eq("NSEL 11 written as 10", v, 8'h02);
        wr(4'd4, 8'h00); rd(4'd4, v); expect_eq("NSEL 00", v, 8'h00);
        expect_eq("nsel output", nsel, 2'b00);
        // CTRL: loop_en, gear_en, cal_en, trim_en; a CMD write leaves it alone
        wr(4'd0, 8'h0B); rd(4'd0, v); expect_eq("CTRL", v, 8'h0B);
        wr(4'd1, 8'h02); rd(4'd0, v); expect_eq("CTRL after a CMD write", v, 8'h0B);
        rd(4'd1, v); expect_eq("CMD reads 0", v, 8'h00);
        rd(4'd2, v); expect_eq("BAND_PRE after a CMD write", v, 8'h05);
        // read-only registers: STATUS (running, state 0), BAND, DTRIM (no trim has run)
        rd(4'd11, v); expect_eq("STATUS state field (run)", v[7:5], 3'd0);
        rd(4'd13, v); expect_eq("BAND reads the band output", v, band);
        rd(4'd15, v); expect_eq("DTRIM before any trim", v, 8'h00);
        // a read-only register ignores a write
        wr(4'd13, 8'h07); rd(4'd13, v); expect_eq("BAND ignores a write", v, band);
        // CMD load presets: the band output takes BAND_PRE
        wr(4'd2, 8'h02); wr(4'd1, 8'h01); repeat (2) @(posedge clk);
        expect_eq("CMD load: band from BAND_PRE", band, 3'd2);
        // standby: STATUS reads the standby state, the ring and dividers go off
        @(negedge clk) standby = 1'b1; repeat (5) @(posedge clk);
        rd(4'd11, v); expect_eq("STATUS in standby: state 4, standby bit", {v[7:5], v[3]}, {3'd4, 1'b1});
        expect_eq("en_dco, en_div off in standby", {en_dco, en_div}, 2'b00);
        @(negedge clk) standby = 1'b0; repeat (6) @(posedge clk);
        expect_eq("en_dco, en_div on after the wake", {en_dco, en_div}, 2'b11);
        $display("checks = %0d failures = %0d", checks, fails);
        if (fails != 0) $fatal(1, "register bench: %0d failures", fails);
        $finish;
    end
endmodule
