// jetrelock_dco_phase: phase-domain DCO of the behavioural loop model.
//
// A continuous phase integrator and nothing else (no events: the edges are made outside
// it, in the deck, by a comparator on the sine of the phase). The frequency is
//   f = f0 + kdco * (V(code) - code0) + kband * (V(band) - band0)
// with V(code) the fine code (0..255) and V(band) the band (0..7), both as plain numbers in
// volts. The output V(phi) is the phase in DCO cycles relative to a DCO running at fnom:
//   d V(phi) / dt = f - fnom,
// which stays a few cycles at most in a run, so the solver's tolerances hold it to far
// better than a TDC step. The integrator is idle until tstart and the small leak pins V(phi)
// to 0 until then; the leak moves the phase by less than 1e-9 of the drive. The deck sets
// tstart to the first compared reference edge, so that edge sees exactly the phase error the
// deck asks for: before it the logic's outputs are still settling (they are 0 until the
// co-simulated logic's first evaluation, then the presets through the DAC's settling), and a
// DCO integrating them would move the first edge (by +57 ps with the defaults).
`include "disciplines.vams"

module jetrelock_dco_phase(code, band, phi);
    input code, band;
    output phi;
    electrical code, band, phi;

    parameter real f0    = 2.006e9 from (0:inf);   // Hz at code0, band0
    parameter real fnom  = 2.0e9   from (0:inf);   // Hz, reference of the phase output
    parameter real kdco  = 1.5e6   from (0:inf);   // Hz per fine LSB
    parameter real kband = 100e6;                  // Hz per band step
    parameter real code0 = 128.0;
    parameter real band0 = 4.0;
    parameter real cint  = 1e-12 from (0:inf);     // integrator scale, F
    parameter real gleak = 1e-21 from [0:inf);     // S
    parameter real tstart = 0.0 from [0:inf);      // s, the integrator runs from here

    real f, on;

    analog begin
        f  = f0 + kdco * (V(code) - code0) + kband * (V(band) - band0);
        on = ($abstime > tstart) ? 1.0 : 0.0;
        I(phi) <+ cint * ddt(V(phi)) - on * cint * (f - fnom) + gleak * V(phi);
    end
endmodule
