// jetrelock_reset_tb: reset test of jetrelock_ctrl in Icarus (iverilog -g2012).
//
// Holds reset with every input driven, releases it, and checks after reset and after a few
// reference cycles that no output bit is unknown and that the outputs hold the presets
// (band, fine code 16 * t + l, nsel, en_dco, en_div high, lock, lol, cal_fail low).
// Prints "outputs_checked = N" and "unknown_outputs = M", and "FAIL ..." lines; $fatal on
// any failure so the simulator exits non-zero.
`timescale 1ns/1ps
module jetrelock_reset_tb;
    localparam logic [2:0] BAND = 3'd5;
    localparam logic [7:0] FINE = 8'd137;
    logic clk = 1'b0, rst_n = 1'b0, fbclk = 1'b0, bb_up = 1'b0, bb_dn = 1'b0, standby = 1'b0;
    logic [6:0] tdc_q = 7'b0001111;          // count 4: +0.5 step
    logic reg_en = 1'b0, reg_we = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [2:0] band;
    logic [14:0] fine_t;
    logic [3:0] fine_l;
    logic en_dco, en_div, lock, lol, cal_fail;
    logic [1:0] nsel;
    logic [7:0] reg_rdata;
    int unknown = 0, checked = 0, fails = 0;

    jetrelock_ctrl #(.BAND_PRESET(BAND), .FINE_PRESET(FINE), .NSEL_PRESET(2'b10)) dut (.*);

    always #5 clk = ~clk;

    task automatic check_known(input string when);
        logic [62:0] all;
        all = {band, fine_t, fine_l, en_dco, en_div, nsel, lock, lol, cal_fail, reg_rdata};
        checked = $bits(all);
        unknown = 0;
        for (int i = 0; i < $bits(all); i++) if (all[i] !== 1'b0 && all[i] !== 1'b1) unknown++;
        if (unknown != 0) begin
            $display("FAIL %s: %0d unknown output bits", when, unknown);
            fails++;
        end
    endtask

    function automatic int tcount(input logic [14:0] t);
        int n = 0;
        for (int i = 0; i < 15; i++) n += t[i];
        return n;
    endfunction

    initial begin
        #23;
        check_known("in reset");
        if (band !== BAND || 16 * tcount(fine_t) + fine_l !== FINE || nsel !== 2'b10 ||
            en_dco !== 1'b1 || en_div !== 1'b1 || lock !== 1'b0 || lol !== 1'b0 ||
            cal_fail !== 1'b0) begin
            $display("FAIL presets in reset: band %0d fine %0d nsel %b en %b%b", band,
                     16 * tcount(fine_t) + fine_l, nsel, en_dco, en_div);
            fails++;
        end
        rst_n = 1'b1;
        #40;
        check_known("after reset");
        if (band !== BAND || en_dco !== 1'b1) begin
            $display("FAIL after reset: band %0d en_dco %b", band, en_dco);
            fails++;
        end
        $display("outputs_checked = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        if (fails != 0) $fatal(1, "reset test: %0d failures", fails);
        $finish;
    end
endmodule
