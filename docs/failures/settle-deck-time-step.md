# Settle deck: time-step spread hid the settling at the fast corner's band 0

**Seen.** benches/dco_settle.sp at the fast corner (band 0, codes 96 and 160, 1.58 and 1.78 GHz;
5 ps steps) reported 0.056 % as the largest single-period error 20 ns after enable and after the
step down, over the 0.05 % that the settling must meet, and "never settled".

**Cause.** Not settling: the mean over each 10 ns stayed within 0.003 % of the final value from
5 ns after enable on; single periods spread by 0.02 to 0.04 % rms at 5 ps steps, where the ring
runs near the low end of its share and its crossings are steep snaps after slow ramps. A 41 ns
run of the same deck at 2 ps steps: 0.0012 % rms, largest 0.0023 %. The same comparison moved the
frequency itself by 0.55 % (1.5808 GHz at 5 ps, 1.5721 GHz at 2 ps): at that end of the share the
ring's frequency depends on the time step far more than near 2.0 GHz at tt.

**Fix.** The settle deck steps at 2 ps at every corner (2.5 times the run time).
