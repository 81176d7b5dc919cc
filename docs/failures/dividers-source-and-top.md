# Dividers bench: its source was the schematic ring's, and its sweep stopped below the DCO's top

**Seen.** The dividers bench (benches/dividers.sp) drove the chain with the DCO's output as the
schematic ring gave it before the drawn block's redesign: 305 / 300 / 310 mV through 210 / 280 /
140 ohm at tt / slow / fast, where the extracted ring's followers now run at 0.10 mA. And its
sweep stopped at 2.8 GHz at every corner, where the extracted DCO reaches 3.388 GHz at tt and
4.198 GHz at fast (band 7 code 255, the tuning bench in the CI script's run of e77a73c,
2026-12-20). The band search counts feedback edges in every band it tries, so a chain that
can't count at the DCO's top would give the search a wrong count there.

**Cause.** The source's figures and the sweep's top were set before the ring was redesigned for
its extraction and were not measured again.

**Fix.** The source measured again on the extraction: hand runs of the tuning bench's decks of
that CI run (the drawn dco's extraction with the first cml_div2 on divp/divn), their control
block replaced by band 0 code 0 and band 7 code 255 (7 to 14 ns, cycle by cycle) and an AC run
(1 A into divp at the disabled operating point, 1 to 4 GHz), 2026-12-20:

| corner | band 0 code 0 | band 7 code 255 | high / low level (band 7) | output impedance |
|---|---|---|---|---|
| tt | 1.015 GHz, 407.7 mV | 3.387 GHz, 355.3 mV | vcc - 0.808 / - 1.166 V | 261 to 273 ohm |
| slow | 0.954 GHz, 389.5 mV | 2.652 GHz, 342.9 mV | vcc - 0.717 / - 1.061 V | 389 to 409 ohm |
| fast | 1.014 GHz, 420.0 mV | 4.197 GHz, 361.0 mV | vcc - 0.870 / - 1.234 V | 177 to 185 ohm |

The source is now 355 / 340 / 360 mV (the least swing rounded down to 5 mV) through 275 / 410 /
185 ohm (the impedance at 4 GHz), centred on vcc - 0.987 / 0.889 / 1.052 V. The sweep's last
point is the corner's top, at or above the DCO's highest frequency: 3.4 / 2.8 / 4.2 GHz, told
by the corner's vcc in the deck and in measure.dividers (plan_ghz); the recovery run's counters
are clocked at a quarter of it. The sweep keeps four points, so its time is unchanged (the time
step is a fixed share of the input period).

**Run.** `signoff sim signoff/jetrelock.toml dividers --corner C`, runs build/sim/div_tt,
div_slow and div_fast, 2026-12-20, schematic dividers: fmax_ghz 3.4 / 2.8 / 4.2, every point and
all nine recovery cases passing at every corner, delay 532.1 / 756.0 / 388.1 ps, input swing 347
to 360 mV; 5.0 / 3.7 / 6.2 minutes with six to eight other simulations on the cores. A first
form of the deck's control block compared the loop word `top` with `eq`: ngspice's control
language compares vectors, not words, so the test was false and the run stopped on an undefined
parameter; the list now carries 0 for the top and tests it as a number.
