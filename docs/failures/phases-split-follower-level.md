# measure.phases: the split never printed the follower level

**Seen.** `python3 -m measure.phases split` printed one line named "follower", and it held what
the follower adds to the ring node (about 0.1 ps of position sigma on the drawn block's
extraction), never the follower level itself (about 2.2 ps). Found while splitting the fourth
attempt's candidates of the phase-spacing study (design-failure note on the phases' spacing
under mismatch), 2026-12-21.

**Cause.** `pooled` stores each level under its own name and each part (a level less the one
before it) under the part's name from `PARTS`; the follower's part was named "follower", the
same as its level, so the part overwrote the level. The test of the pooled figures checked
"follower" against the part's near-zero sigma, so it passed with the fault.

**Fix.** The part is named "follower stage"; the test now checks the level and the part apart,
and a new test puts a follower offset alone and a ring offset alone through the split (the
first shows in both, the second in the level only). Both tests fail on the former code.
`python3 -m pytest tests/test_phases.py`, 2026-12-21.
