# logic: loopsim numbered the lock cycle from 0

**Seen.** measure.loopsim's lock_figures gave the index of the first cycle from which the error
stays within 2 steps, counting the first compared edge as 0, where measure.loop and
measure.model number cycles from 1: the worst lock cycles the logic design notes gave from
loopsim were one cycle early, and its never-locked value (len) was a lockable cycle number.

**Cause.** A 0-based index printed as a cycle number.

**Fix.** lock_figures numbers from 1 (1 for a run inside throughout; cycles + 1 when the last
cycle is outside), as measure.loop.lock_cycle does; the `figures` trace prints cycles from 1.

**Run.** tests/test_model_loopsim.py (2026-12-20): the same errors give the same cycle in loopsim
and measure.loop (1, 4, 10), the decay case locks at cycle 8 (edge 7).
