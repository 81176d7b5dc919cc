// jetrelock_lockdet: lock and loss-of-lock detection, and the gear shift of the loop gains.
//
// A sample is in the window when |phase error| <= 2 TDC steps (|perr2| <= 4).
// Before lock, TRK_N consecutive samples in the window shift the loop filter from its
// acquisition gains to its tracking gains, and LOCK_N consecutive samples set lock.
// Once locked, LOL_N consecutive samples outside the window drop lock, return to the
// acquisition gains and set the sticky lol flag (cleared by lol_clr or reset).
// Registered on the falling edge of clk; run = 0 (standby) clears the counters.
module jetrelock_lockdet #(
    parameter int LOCK_N = 16,
    parameter int TRK_N  = 8,
    parameter int LOL_N  = 2
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              lol_clr,
    input  logic signed [5:0] perr2,
    output logic              lock,
    output logic              trk,
    output logic              lol
);
    logic [4:0] in_cnt;
    logic [1:0] out_cnt;
    logic       inwin, drop;

    assign inwin = (perr2 >= -6'sd4) && (perr2 <= 6'sd4);
    assign drop  = !inwin && (!lock || (32'(out_cnt) + 1 >= LOL_N));

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_cnt  <= '0;
            out_cnt <= '0;
            lock    <= 1'b0;
            trk     <= 1'b0;
            lol     <= 1'b0;
        end else begin
            if (lol_clr) lol <= 1'b0;
            if (!run) begin
                in_cnt  <= '0;
                out_cnt <= '0;
                lock    <= 1'b0;
                trk     <= 1'b0;
            end else if (inwin) begin
                out_cnt <= '0;
                if (32'(in_cnt) < LOCK_N) in_cnt <= in_cnt + 5'd1;
                if (32'(in_cnt) + 1 >= LOCK_N) lock <= 1'b1;
                if (32'(in_cnt) + 1 >= TRK_N)  trk  <= 1'b1;
            end else begin
                if (out_cnt != 2'b11) out_cnt <= out_cnt + 2'd1;
                if (drop) begin
                    in_cnt  <= '0;
                    out_cnt <= '0;
                    trk     <= 1'b0;
                    lock    <= 1'b0;
                    if (lock) lol <= 1'b1;
                end
            end
        end
    end
endmodule
