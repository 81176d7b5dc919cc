// jetrelock_reset_tb: reset test of jetrelock_ctrl in Icarus (iverilog -g2012).
//
// Every input is driven from time 0. Reset is asserted by a falling edge of rst_n at 1 ns
// and released at 3 ns, before the first clock edge (5 ns). Checked, for every output bit
// (63): no unknown bit in reset, after the release, and after some reference cycles; the
// outputs hold the presets (band, fine code 16 * t + l, nsel, en_dco and en_div high, lock,
// lol, cal_fail low) until the logic leaves reset. "After reset": the release is
// synchronised; the first rising edge of clk after rst_n rises (5 ns) sets the first
// synchroniser flop, the falling edge after it (10 ns) releases the logic, and the rising edge
// after that (15 ns) is the first that may change a code. Then reset is asserted again with
// the clock running and released between edges (47 ns), and the same checks repeat.
// A second instance, built with the calibration at reset (CAL_EN 1, the product's default),
// runs beside it with a feedback clock toggling from time 0, so that the sequencer, the band
// search and trim, the feedback counter and its synchroniser leave reset too: every one of its
// 63 output bits is checked for unknowns at the same times (its presets are not: it leaves them
// for the band search at once), and once more 2 us later, in the middle of its calibration.
// Its en_dco and en_div are checked low in reset and through the first 40 ns after each
// release (the product's build resets them to 0 and its BIAS state keeps them there for 8
// cycles), where the first instance (CAL_EN 0) holds them high.
// Prints "outputs_checked = N" (126) and "unknown_outputs = M" (the largest count of unknown
// bits seen at any check), and "FAIL ..." lines; $fatal on any failure so the simulator exits
// non-zero.
`timescale 1ns/1ps
module jetrelock_reset_tb;
    localparam logic [2:0] BAND = 3'd5;
    localparam logic [7:0] FINE = 8'd137;
    logic rst_n = 1'b1, bb_up = 1'b1, bb_dn = 1'b0;
`include "jetrelock_tb_common.svh"
    int unknown = 0, checked = 0;

    jetrelock_ctrl #(.BAND_PRESET(BAND), .FINE_PRESET(FINE), .NSEL_PRESET(2'b10),
                     .CAL_EN(1'b0)) dut (.*);

    // the calibrating instance, its feedback clock at about 100 MHz from time 0
    logic fb2 = 1'b0;
    logic [2:0] band2;
    logic [14:0] fine_t2;
    logic [3:0] fine_l2;
    logic en_dco2, en_div2, lock2, lol2, cal_fail2;
    logic [1:0] nsel2;
    logic [7:0] reg_rdata2;
    initial forever #5.1 fb2 = ~fb2;
    jetrelock_ctrl #(.CAL_EN(1'b1)) dut2 (
        .clk, .rst_n, .fbclk(fb2), .tdc_q, .bb_up, .bb_dn, .standby, .reg_en, .reg_we, .reg_addr,
        .reg_wdata, .band(band2), .fine_t(fine_t2), .fine_l(fine_l2), .en_dco(en_dco2),
        .en_div(en_div2), .nsel(nsel2), .lock(lock2), .lol(lol2), .cal_fail(cal_fail2),
        .reg_rdata(reg_rdata2)
    );

    initial begin
        #5 clk = 1'b1;
        forever #5 clk = ~clk;               // rising edges at 5, 15, 25 ... ns
    end

    task automatic check_known(input string when);
        logic [125:0] all;
        int n = 0;
        all = {band, fine_t, fine_l, en_dco, en_div, nsel, lock, lol, cal_fail, reg_rdata,
               band2, fine_t2, fine_l2, en_dco2, en_div2, nsel2, lock2, lol2, cal_fail2, reg_rdata2};
        checked = $bits(all);
        for (int i = 0; i < $bits(all); i++) if (all[i] !== 1'b0 && all[i] !== 1'b1) n++;
        if (n > unknown) unknown = n;
        if (n != 0) begin
            $display("FAIL %s: %0d unknown output bits", when, n);
            fails++;
        end
    endtask

    // the calibrating instance: ring and dividers off in reset and in BIAS after it
    task automatic check_cal_off(input string when);
        if (en_dco2 !== 1'b0 || en_div2 !== 1'b0) begin
            $display("FAIL calibrating instance %s: en_dco %b en_div %b, want 0 0", when,
                     en_dco2, en_div2);
            fails++;
        end
    endtask

    function automatic int tcount(input logic [14:0] t);
        int n = 0;
        for (int i = 0; i < 15; i++) n += t[i];
        return n;
    endfunction

    task automatic check_presets(input string when, input bit fine_too);
        if (band !== BAND || (fine_too && 16 * tcount(fine_t) + fine_l !== FINE) ||
            nsel !== 2'b10 || en_dco !== 1'b1 || en_div !== 1'b1 || lock !== 1'b0 ||
            lol !== 1'b0 || cal_fail !== 1'b0) begin
            $display("FAIL presets %s: band %0d fine %0d nsel %b en %b%b lock %b lol %b", when,
                     band, 16 * tcount(fine_t) + fine_l, nsel, en_dco, en_div, lock, lol);
            fails++;
        end
    endtask

    initial begin
        #1 rst_n = 1'b0;                     // assert: a falling edge, no clock edge yet
        #1 check_known("in reset, before any clock edge");
        check_presets("in reset, before any clock edge", 1);
        check_cal_off("in reset, before any clock edge");
        #1 rst_n = 1'b1;                     // release at 3 ns, before the first edge
        #1 check_known("released, before any clock edge");
        check_presets("released, before any clock edge", 1);
        check_cal_off("released, before any clock edge");
        #10 check_known("released, after the synchroniser's first edge (14 ns)");
        check_presets("until the first update (14 ns)", 1);
        check_cal_off("until the first update (14 ns)");
        #30 check_known("30 ns after the first update");
        check_presets("30 ns after the first update", 0);
        check_cal_off("30 ns after the first update (BIAS)");
        // reset again with the clock running, released between edges
        rst_n = 1'b0;
        #3 check_known("in reset, clock running");
        check_presets("in reset, clock running", 1);
        check_cal_off("in reset, clock running");
        #0.5 rst_n = 1'b1;
        #40 check_known("40 ns after the second release");
        check_presets("40 ns after the second release", 0);
        check_cal_off("40 ns after the second release (BIAS)");
        #2000 check_known("2 us after the second release (the calibrating instance mid-search)");
        $display("outputs_checked = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        if (fails != 0) $fatal(1, "reset test: %0d failures", fails);
        $finish;
    end
endmodule
