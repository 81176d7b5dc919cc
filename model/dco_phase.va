// jetrelock_dco_phase: the DCO and the feedback divider of the behavioural loop model, in the
// phase domain.
//
// The DCO runs, in band b at fine code c (both plain numbers in volts, from the DAC's
// settling filter in the deck) and a temperature change dT (a plain number, C), at
//   f = (fb_b + kb_b (c - 128)) (1 + tc dT)
// with fb_b and kb_b each band's frequency at code 128 and its gain per LSB, and tc the DCO's
// relative drift per C, all measured by the model bench at its corner (benches/blocks.tcl).
// The output x is the feedback edge's offset from the reference grid, in ns (as volts): the
// feedback divided by N runs at f / N, so against a reference of fnom / N
//   dx/dt = -(f - fnom) / fnom          (x in s; the model carries it in ns)
// exactly (the fb edges come where (t - x) / Tref is an integer). While en_div (the logic's
// divider enable, a voltage) is low the dividers are stopped and x is held where their restart
// puts the first feedback edge: twake after en_div rises (measured at the corner: the chain's
// start-up, the counter's first count, its delay), against the next reference edge, that is
//   x = twake + rph Tref - Tref       (rph: the reference's phase, 0 .. 1 from its last edge)
// which is, at the moment en_div rises, the offset of that first edge from the next reference
// edge. With twake = 0, x is held at xw instead; tstart holds it until then as well (a run that
// starts from a given phase error). With twake > 0 and tstart > 0 (a step run with a standby
// in it: the loop bench's wake run) x is held at xw until tstart and where the restart puts it
// after that; with tstart = 0 (every other scenario) the first form holds from the start. The
// deck's divider makes no edge until the next reference edge after en_div rose. The hold is gpin to xpin with cpin across it (1 ps): x follows the
// reference's phase, which wraps by Tref each period, without a jump of its own (a jump with
// the dividers held for a long time stopped one transient: timestep too small). x counts only
// modulo Tref (the deck's divider and detector read it so), and 1 ps of lag is far below a TDC
// step.
// Nothing here makes edges: the deck's comparator and TDC read x.
`include "disciplines.vams"

module jetrelock_dco_phase(code, band, endiv, dtemp, rph, x);
    input code, band, endiv, dtemp, rph;
    output x;
    electrical code, band, endiv, dtemp, rph, x;

    parameter real fb0 = 1.6e9;  parameter real kb0 = 1.2e6;
    parameter real fb1 = 1.8e9;  parameter real kb1 = 1.2e6;
    parameter real fb2 = 2.0e9;  parameter real kb2 = 1.2e6;
    parameter real fb3 = 2.2e9;  parameter real kb3 = 1.2e6;
    parameter real fb4 = 2.4e9;  parameter real kb4 = 1.2e6;
    parameter real fb5 = 2.6e9;  parameter real kb5 = 1.2e6;
    parameter real fb6 = 2.8e9;  parameter real kb6 = 1.2e6;
    parameter real fb7 = 3.0e9;  parameter real kb7 = 1.2e6;
    parameter real tc     = 0.0;                      // 1/C
    parameter real fnom   = 2.0e9 from (0:inf);       // Hz: N fref
    parameter real xw     = 0.0;                      // ns
    parameter real twake  = 0.0 from [0:inf);         // s
    parameter real tref   = 10e-9 from (0:inf);       // s
    parameter real vth    = 0.6;                      // V: en_div's threshold
    parameter real tstart = 0.0 from [0:inf);         // s
    parameter real cint   = 1e-12 from (0:inf);       // F: integrator scale
    parameter real gpin   = 1e-3 from (0:inf);        // S: holds x at xw
    parameter real cpin   = 1e-15 from [0:inf);       // F: with gpin, 1 ps for x to follow xpin

    real f, fbb, kbb, on, b, xpin;

    analog begin
        b = V(band);
        if (b < 0.5)      begin fbb = fb0; kbb = kb0; end
        else if (b < 1.5) begin fbb = fb1; kbb = kb1; end
        else if (b < 2.5) begin fbb = fb2; kbb = kb2; end
        else if (b < 3.5) begin fbb = fb3; kbb = kb3; end
        else if (b < 4.5) begin fbb = fb4; kbb = kb4; end
        else if (b < 5.5) begin fbb = fb5; kbb = kb5; end
        else if (b < 6.5) begin fbb = fb6; kbb = kb6; end
        else              begin fbb = fb7; kbb = kb7; end
        f  = (fbb + kbb * (V(code) - 128.0)) * (1.0 + tc * V(dtemp));
        on = (V(endiv) > vth && $abstime > tstart) ? 1.0 : 0.0;
        xpin = (twake > 0.0 && $abstime >= tstart) ? 1e9 * (twake + V(rph) * tref - tref) : xw;
        I(x) <+ on * cint * (ddt(V(x)) + 1e9 * (f - fnom) / fnom) + (1.0 - on) * gpin * (V(x) - xpin)
                 + (1.0 - on) * cpin * ddt(V(x));
    end
endmodule
