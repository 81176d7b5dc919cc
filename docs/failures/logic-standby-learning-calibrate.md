# logic: a standby lost the learning, a calibrate command could be dropped

**Seen.** (1) A standby during the learning restart's pull-in (its sum started, its lock not yet
reached) cleared the sum; the learning was not pending any more (it had been cleared when the
learning restart began), so no offset was learned until the next calibration and every wake
ran without COMP. (2) CMD calibrate is a one-cycle strobe that only RUN, SLEEP and FAIL looked
at: written during a band search, trim, wake or COMP, it was dropped without a trace. Found by
reading the RTL; the branches bench's new cases 6 and 7 fail on the RTL before the fix (3
failed checks).

**Cause.** The standby branch stopped the sum without re-arming it; the strobe had no holding
register.

**Fix.** (1) Standby with the sum running and no lock sets learn_pending again: the offset is
learned at the first lock after the wake. (2) A calibrate written outside RUN, SLEEP and FAIL is
held (cal_pend) and taken when the sequencer reaches one of them; written in BIAS or RING it is
served by the calibration that is starting. STATUS has no free bit, so the request is taken,
not flagged.

**Run.** The logic bench, 2026-12-21: 21 cases, 0 failures; branches 37 checks, 0 failures
(case 6: the offset learned 45 cycles after the wake; case 7: BIAS on reaching RUN, taken once).
