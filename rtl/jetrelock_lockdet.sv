// jetrelock_lockdet: lock and loss-of-lock detection, and the gear shift of the loop gains.
//
// A sample is in the window when |phase error| <= 2 TDC steps (|perr2| <= 4).
//  - TRK_N consecutive samples in the window set trk: the loop filter shifts from its
//    acquisition gains to its tracking gains (from the next cycle but one: jetrelock_lf
//    registers its table from trk).
//  - LOCK_N consecutive samples in the window set lock.
//  - LOL_N consecutive samples outside the window clear trk and lock (back to the
//    acquisition gains), and set the sticky lol flag if lock was set. A single sample
//    outside restarts the count towards trk and lock but clears neither.
//  - clear (the presets are loaded) and run = 0 (standby) clear the counters, trk and lock
//    without setting lol; lol_clr or reset clears lol.
// Registered on the rising edge of clk from the detector sampled on the falling edge before.
// Counter widths follow the parameters; out-of-range parameters stop elaboration.
module jetrelock_lockdet #(
    parameter int LOCK_N = 16,
    parameter int TRK_N  = 16,
    parameter int LOL_N  = 2
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              clear,
    input  logic              lol_clr,
    input  logic signed [5:0] perr2,
    output logic              lock,
    output logic              trk,
    output logic              lol
);
    localparam int INMAX = (LOCK_N > TRK_N) ? LOCK_N : TRK_N;
    localparam int WIN   = $clog2(INMAX + 1);
    localparam int WOUT  = $clog2(LOL_N + 1);

    if (LOCK_N < 1 || LOCK_N > 1023 || TRK_N < 1 || TRK_N > 1023 || LOL_N < 1 || LOL_N > 255)
        begin : g_bad_parameter
        $error("jetrelock_lockdet: LOCK_N, TRK_N must be 1 .. 1023 and LOL_N 1 .. 255");
    end

    logic [WIN-1:0]  in_cnt;
    logic [WOUT-1:0] out_cnt;
    logic            inwin;

    assign inwin = (perr2 >= -6'sd4) && (perr2 <= 6'sd4);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_cnt  <= '0;
            out_cnt <= '0;
            lock    <= 1'b0;
            trk     <= 1'b0;
            lol     <= 1'b0;
        end else begin
            if (lol_clr) lol <= 1'b0;
            if (!run || clear) begin
                in_cnt  <= '0;
                out_cnt <= '0;
                lock    <= 1'b0;
                trk     <= 1'b0;
            end else if (inwin) begin
                out_cnt <= '0;
                if (32'(in_cnt) < INMAX) in_cnt <= in_cnt + 1'b1;
                if (32'(in_cnt) + 1 >= LOCK_N) lock <= 1'b1;
                if (32'(in_cnt) + 1 >= TRK_N)  trk  <= 1'b1;
            end else begin
                in_cnt <= '0;
                if (32'(out_cnt) + 1 >= LOL_N) begin
                    out_cnt <= '0;
                    trk     <= 1'b0;
                    lock    <= 1'b0;
                    if (lock) lol <= 1'b1;
                end else begin
                    out_cnt <= out_cnt + 1'b1;
                end
            end
        end
    end
endmodule
