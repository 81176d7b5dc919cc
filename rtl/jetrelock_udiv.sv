// jetrelock_udiv: sequential unsigned divider (restoring, one quotient bit a cycle).
//
// start (one cycle) loads the dividend n and divisor d; WN cycles later done rises for one
// cycle with q = n / d (truncated). d = 0 gives q = all ones (the callers check d first).
// Used by the calibration (jetrelock_seq) twice: the fine preset from the trim's counts, and
// the gain scale. Time does not matter there (tens of cycles in a cold start of about 600);
// one subtractor instead of a combinational divider keeps the logic small and its paths short.
module jetrelock_udiv #(
    parameter int WN = 16,               // dividend and quotient width
    parameter int WD = 10                // divisor width
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic [WN-1:0] n,
    input  logic [WD-1:0] d,
    output logic [WN-1:0] q,
    output logic          done
);
    localparam int WC = $clog2(WN + 1);
    logic [WD-1:0] r;                    // partial remainder, always below d
    logic [WN-1:0] nq;                   // dividend bits shifting out, quotient bits in
    logic [WD-1:0] dd;
    logic [WC-1:0] k;
    logic          busy;
    logic [WD:0]   sh;                   // remainder with the next dividend bit
    logic [WD+1:0] trial;                // sh - d, its top bit the sign

    assign sh    = {r, nq[WN-1]};
    assign trial = {1'b0, sh} - {2'b00, dd};
    assign q = nq;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r    <= '0;
            nq   <= '0;
            dd   <= '0;
            k    <= '0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                r    <= '0;
                nq   <= n;
                dd   <= d;
                k    <= WC'(WN);
                busy <= 1'b1;
            end else if (busy) begin
                if (!trial[WD+1]) begin
                    r  <= trial[WD-1:0];
                    nq <= {nq[WN-2:0], 1'b1};
                end else begin
                    r  <= sh[WD-1:0];
                    nq <= {nq[WN-2:0], 1'b0};
                end
                k <= k - 1'b1;
                if (k == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end
endmodule
