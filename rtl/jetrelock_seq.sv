// jetrelock_seq: run and standby control, the place of the start-up sequencer.
//
// This first version has two states. RUN: the DCO and dividers are enabled and the loop
// tracks from the presets loaded at reset. STANDBY: en_dco and en_div drop, and the loop
// filter, modulator and band hold their state, so that on wake the loop resumes from the
// held codes. The start-up sequencer, the coarse band search, the DCO-gain trim (which scales
// the loop gains) and the standby controller's wake presets and frequency check are to be
// added here: they drive band, load and the gains, and report cal_fail. Until then
// cal_fail stays 0 and the band is the preset. Registered on the rising edge of clk, like the
// loop filter; the band lines b0 .. b2 are flop outputs.
module jetrelock_seq #(
    parameter logic [2:0] BAND_PRESET = 3'd4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       standby,
    input  logic       loop_en,
    input  logic       load_req,     // register write: reload presets
    input  logic [2:0] band_pre,
    output logic       run,          // loop filter, modulator and lock detector advance
    output logic       load,         // load the integrator and modulator from presets
    output logic [2:0] band,
    output logic       en_dco,
    output logic       en_div,
    output logic       cal_fail
);
    logic stby_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stby_q   <= 1'b0;
            band     <= BAND_PRESET;
            en_dco   <= 1'b1;
            en_div   <= 1'b1;
            cal_fail <= 1'b0;
        end else begin
            stby_q   <= standby;
            en_dco   <= !standby;
            en_div   <= !standby;
            cal_fail <= 1'b0;
            if (load_req) band <= band_pre;
        end
    end

    assign run  = loop_en && !stby_q;
    assign load = load_req;
endmodule
