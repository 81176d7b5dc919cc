// jetrelock_dsm: first-order delta-sigma modulator on the fine code's LSB, and the split of
// the fine code into the DAC's thermometer and LSB cells.
//
// The 12 fractional bits of the loop filter's output accumulate; the carry adds one LSB
// to the integer code, so the mean code equals y. Fine code c (0..255) drives
// t[i] = (i < c / 16) for i = 0..14 (the thermometer fills from t0) and l = c mod 16
// (architecture and interface conventions, "Signal conventions"). Codes are registered on the falling edge of clk,
// right after the detector is sampled. hold keeps code and accumulator (standby).
module jetrelock_dsm #(
    parameter logic [7:0] FINE_PRESET = 8'd128
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        load,
    input  logic [7:0]  preset,
    input  logic [19:0] y,           // Q8.12
    output logic [7:0]  code,
    output logic [14:0] fine_t,
    output logic [3:0]  fine_l
);
    logic [11:0] acc;
    logic [12:0] sum;
    logic [8:0]  c_next;

    assign sum    = {1'b0, acc} + {1'b0, y[11:0]};
    assign c_next = {1'b0, y[19:12]} + {8'd0, sum[12]};

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc  <= '0;
            code <= FINE_PRESET;
        end else if (load) begin
            acc  <= '0;
            code <= preset;
        end else if (run) begin
            acc  <= sum[11:0];
            code <= c_next[8] ? 8'hFF : c_next[7:0];
        end
    end

    for (genvar i = 0; i < 15; i++) begin : g_therm
        assign fine_t[i] = (4'(i) < code[7:4]);
    end
    assign fine_l = code[3:0];
endmodule
