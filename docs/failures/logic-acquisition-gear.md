# logic: acquisition with one gain set

Seen: a discrete-time sweep of the loop (`measure.loopsim` difference equation with the
decoder's quantisation and +-6 step saturation; normalised gains alpha 0.10 to 0.30, beta 0.005
to 0.04; DCO 0.3% fast, +-100 ps initial error, 45 cycles) found no single proportional-integral
pair that met both the specification's bandwidth rows (1.5 to 5 MHz, at most 1.5 dB peaking)
and its lock row (within +-2 steps by 30 cycles). Pairs inside the bandwidth rows (for example
alpha 0.15, beta 0.005: 3.5 MHz, 1.25 dB) had not locked after 45 cycles (error 26 steps at the
end); pairs that locked in time (alpha 0.25, beta 0.03: 12 to 15 cycles) had 7.8 MHz and
2.6 dB.

Cause: 0.3% at 2.0 GHz drifts the feedback edge by 30 ps, two TDC steps, per reference cycle;
a type-2 loop narrow enough for the bandwidth rows integrates that offset away in more than
30 cycles, and the half-cycle loop delay adds peaking.

Fix: gear shift. Acquisition gains (alpha 0.30, beta 0.030) until 8 consecutive samples are
within +-2 steps, then tracking gains (alpha 0.16, beta 0.004: 3.57 MHz, 0.92 dB), which are
what the bandwidth rows judge. Model run with the defaults: lock in 15 cycles, hold error 1.09
steps; sweep over DCO gain 0.7x to 1.4x: worst 22 cycles, 1.36 steps.

Since: with the pipelined logic (one cycle of loop delay) the gears are acquisition alpha 0.30,
beta 0.040 and tracking alpha 0.12, beta 0.0020 (2.73 MHz, 0.86 dB estimated); see "logic: loop
delay and acquisition".
