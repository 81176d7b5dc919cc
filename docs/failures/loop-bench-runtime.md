# Closed loop: the loop bench took 44 minutes at tt

**Seen.** The first loop bench (benches/loop.tcl) printed no wall time and took about 44 minutes
of one ngspice thread at tt in the CI script's run: more than the 20 minutes planned.

**Cause.** Four things, measured on hand decks of the whole transistor loop at tt (20 and 40 ns
probes, `rusage all`): (1) the run itself costs about 2.0 s of ngspice a simulated ns: 2,036
time points in 20 ns (the 10 ps step limit; a 20 ps limit gave 2,030 accepted and 389 rejected
points, and trtol 20 or 40 changed nothing, so the step is not set by the truncation-error
tolerance), about 4 Newton iterations a point, and 83% of the time in device evaluation of 589
PSP103 MOSFETs (TDC 171, DAC 116, kit buffers 108, counter 54, BB-PFD 52), 71 HBTs and 72
kit resistors; reltol 2e-3 with vntol 1e-5 and abstol 1e-10 saved only 7% in iterations and
nothing in time, so the deck keeps the default tolerances. (2) The whole 18-point tuning deck
(about 6 minutes) ran to find one band and code. (3) Two pre-runs of the whole deck (32 and
52 ns). (4) Every node's vector was kept for the 500 ns run.

**Fix.** A tuning search of four points (two codes of band 3, then a pair 24 codes apart in the
band that centres the preset, by a secant step on the DAC's unit count; about 45 s), a TDC sweep
of 37 cycles at 6 ps (about 50 s), one pre-run of 42 ns (about 90 s; a second only where the
preset misses by more than 2 LSB), `.save` of the written vectors only, and `wall_s` printed.

**Run.** The reworked bench on the previous circuits and logic (hand run with the corner's
header, tt): 19.7 minutes, of which 16.3 in the 485 ns closed-loop run. With the TDC's
sense-amplifier flops (241 transistors against 171) the same bench took 24.6 minutes alone at tt
(`signoff sim signoff/jetrelock.toml loop --corner tt`, of which 20.7 in the run) and 28.3 in the
CI script's run with eight simulations at once. The run alone is the floor at this device count;
neither the 20 minutes first planned nor the 15 aimed for since is met.

**Later runs.** The CI script's run on a clean clone of 37e3d50 (2026-12-19; the DCO drawn and
simulated extracted, 198 devices in its extraction against 144 in its schematic, 8 ps step
limit): 63.2 minutes at tt, 59.1 at slow and 79.0 at fast, with the CI's other benches sharing
the 8 cores. Still over the 15 minutes asked at tt; not met.
