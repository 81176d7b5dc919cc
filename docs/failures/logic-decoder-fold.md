# logic: phase-error decoder at the TDC's fold

Seen: review of the decoder (`jetrelock_perr`): a feedback edge late by more than about half a
reference period, arriving while ref is low, reads TDC count 0 while the bang-bang detector
says up; `perr2 = 2 count - 7` then gave -3.5 steps, the wrong sign, and the old rule extended
to saturation only where count and bang-bang sign agreed.

Cause: the Vernier TDC's code folds beyond about half a period (the known trap); at count 0
or 7 the count says only that the range is passed, not on which side.

Fix: at count 0 or 7 the bang-bang sign decides at full saturation (+-SAT_STEPS), whatever the
count says; the count's side only where the bang-bang detector gives no sign (up = dn).
Checked in the unit bench (count 0 with up gives +16 half steps) and in loopsim's decoder; the
rule removed from a copy of the RTL failed the unit bench.

Run: tb/jetrelock_unit_tb.sv in Icarus 13 (45 checks, 0 failures).
