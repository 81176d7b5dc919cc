# Noise budget: the ISF's linearity check found one usable check kick

**Seen.** After the ring's redesign for its extraction, the model bench's noise stage stopped at
tt and fast ("linearity check: 1 check kicks where the ISF is large and smooth; at least 2 are
needed"; `signoff sim signoff/jetrelock.toml model --corner tt` and `--corner fast` by hand,
2026-12-19), and the 40 main kicks' phases covered only half of the cycle.

**Cause.** Two things. (1) The kicks were spaced in periods of the 2.0 GHz target; the DCO ran at
1.984 GHz at the code the model bench picks at tt (0.8 % low, where the former ring was within
0.01 %), so the phase advanced by 0.0129 a kick pair instead of 0.025 and the 40 kicks fell on
half of the cycle. (2) The redesigned ring's ISF is large over about a fifth of the cycle only
(|Gamma| over a quarter of its peak at phases 0.36 to 0.49 and 0.87 to 0.99 at tt); ten check
kicks, one after every fourth main kick, left two in those stretches, and the test that the
interpolation holds (the two main kicks around a check kick within 25 % of each other) refused
one of them where its neighbours differed by 45 %, though the linear value at it was within
1.4 % of the measured one.

**Fix.** benches/noise.tcl runs the ISF deck without kicks first (8 ns) and spaces the kicks in
the ring's own measured period (the phases then covered the cycle in 1/40 steps: hand run at
tt); a check kick follows every second main kick (20 of them; the run is about 10 ns longer);
measure/noise.py accepts a check kick where the linear interpolation of the main kicks lies
within 5 % of the quadratic through the three nearest, instead of the 25 % neighbour test. The
linearity tolerance itself (10 %) and the need for two usable check kicks stay.
