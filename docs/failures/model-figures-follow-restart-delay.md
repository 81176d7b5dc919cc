# model: relock, cold start and the spur moved with the restart delay, not with the detector

**Seen.** The model bench after the BB-PFD's clear was made (`signoff sim
signoff/jetrelock.toml model`, 2026-12-21) against the same bench on the commit before it (a
copy of that commit under build/, the same day; its figures equal the README's table):

| figure | tt before / after | slow after (README: before) | fast before / after |
|---|---|---|---|
| coldstart_us | 6.642 / 6.642 | 5.802 (5.81) | 8.152 / 8.382 |
| relock_us | 0.193 / 0.153 | 0.343 (0.343) | 0.263 / 0.173 |
| bw_mhz | 2.811 / 2.748 | 2.959 (2.98) | 3.501 / 3.473 |
| peaking_db | 0.595 / 0.600 | 0.288 (0.29) | 0.491 / 0.430 |
| rj_ps | 9.306 / 9.306 | 9.373 (9.37) | 9.979 / 9.979 |
| spur_dbc | -35.28 / -33.12 | -39.39 (-39.9) | -39.68 / -39.78 |

Every binding row is still met; the stretch spur row at tt (-35 dBc) is missed by 1.9 dB.

**Cause.** Not the detector. The blocks stage's figures moved in three places: the BB-PFD's
decision offset and resolve time (1.77 to 2.23 ps and 0.491 to 0.526 ns at tt, 1.42 to 1.80 ps
and 0.350 to 0.366 ns at fast: its new reset gate), and twake, the first fb edge after en_div,
8.068843 to 8.069105 ns at tt (0.26 ps) and 6.651 to 5.671 ns at fast (0.98 ns earlier; the
chain's traced delay to that edge 400.2 to 420.1 ps, 18 ps of it in the level shifter). In the
chain deck the only change is the BB-PFD's reset gate on en_div_a, one more gate input on the
inverter that releases the dividers: at fast that moved which edge the counter counts first
after the release, as the restart's dependence on the dividers' history leaves it free to.
Run by hand (run_model.tcl relock, the bench's standby window 13 to 14 us, end 16 us), one
change at a time:
- the model before this change on the new block figures: the new figures (tt 0.153 us,
  -33.12 dBc; fast 8.382 us, 0.173 us);
- at tt, the new figures with the old offset alone, or the old resolve time alone: the same;
  the old figures with the new twake alone: the new figures; the new figures with the old
  twake: the old ones (0.193 us, -35.28 dBc);
- at fast, the old figures with the new twake alone: the new figures (8.382 us, 0.173 us);
- the stateful detector of this change on the old block figures: the old figures exactly, at tt
  (6.642 us, 0.193 us, -35.28 dBc) and at fast (8.152 us, 0.263 us, -39.68 dBc).
So the stateful detector moved nothing, and the relock, the cold start and the spur follow the
restart's delay: at tt a fraction of a picosecond of it changes the locked pattern of the
bang-bang detector and the modulator (the spur's line moved from 16.8 to 15.2 MHz: another
pattern, not a larger one of the same). The bw scenario at tt, the same way: the old figures
with the new twake alone gave 2.748 MHz and 0.586 dB (the new figures: 2.748 MHz, 0.600 dB, the
last 0.014 dB of peaking from the detector's offset and resolve time), the stateful detector on
the old figures 2.811 MHz and 0.595 dB, the old exactly. The bandwidth and peaking at fast were
not separated.

**Fix.** None made here: the binding rows hold (relock 0.153 / 0.343 / 0.173 us against 0.5,
cold start at most 8.38 us against 10), and the spur row is a stretch row. The restart's
repeatability (the first fb edge over off-times and release phases, and the model's twake from
it) is a separate item; until it is made, any change of the load on en_div or fb can move these
figures.

**Run.** The model bench at tt, slow and fast on this branch and at tt and fast on the commit
before it, 2026-12-21, then the relock scenario (and the bw scenario at tt) by hand on each
run's blocks.par with one figure changed at a time; model, on block figures measured on the schematic blocks and the
extracted DCO.
