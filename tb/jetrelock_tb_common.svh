// jetrelock_tb_common.svh: what the Icarus benches of jetrelock_ctrl share, included inside each
// bench's module (compiled with -I tb): the variables on the DUT's ports other than rst_n,
// bb_up and bb_dn (each bench sets those three's values at time 0 itself), the check counters,
// and the register-port tasks and the equality check.
// The register port is driven on falling edges of clk; reg_rdata is valid after the next
// rising edge.
    logic clk = 1'b0, fbclk = 1'b0, standby = 1'b0;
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
    int checks = 0, fails = 0;

    task automatic wr(input logic [3:0] a, input logic [7:0] d);
        @(negedge clk); reg_en = 1'b1; reg_we = 1'b1; reg_addr = a; reg_wdata = d;
        @(negedge clk); reg_en = 1'b0; reg_we = 1'b0;
    endtask
    task automatic rd(input logic [3:0] a, output logic [7:0] v);
        @(negedge clk); reg_en = 1'b1; reg_we = 1'b0; reg_addr = a;
        @(negedge clk); reg_en = 1'b0; v = reg_rdata;
    endtask
    task automatic expect_eq(input string what, input int got, input int want);
        checks++;
        if (got != want) begin
            $display("FAIL %s: got %0d (0x%0h), want %0d (0x%0h)", what, got, got, want, want);
            fails++;
        end
    endtask
    // the fine code that the DAC lines carry: 16 per thermometer line plus the LSB lines
    function automatic int fine();
        int n = 0;
        for (int i = 0; i < 15; i++) n += fine_t[i];
        return 16 * n + fine_l;
    endfunction
