# cml_div2: the latch preset returned through the followers' switch stopped a transient

**Seen.** The first form of the dividers' latch preset took its enable from vcc (x = not en: a
250 kohm rhigh from vcc, an hv nmos on en) and returned the two preset switches' sources to the
followers' shared return node fr, so that the follower switch (gate enf) also gated the preset
and nothing was drawn in standby. The restart bench at tt stopped at 165.8 ns, with the chain
running: "Timestep too small ... trouble with node xd1.fr".

**Cause.** Not traced further; the same bench ran with the follower switch alone, and the
change put two off hv nmos (gate near 40 mV, drain near vcc) on fr, whose voltage moves by a
few millivolts with the outputs.

**Fix.** The preset's enable comes from enf itself (x = enf and not en: the rhigh from enf, an lv
nmos on en, since x then stays within vdd) and the preset switches return to vss: fr carries the
followers alone again. That form ran at every corner (the restart bench, docs/states.md). It
takes 4.8 uA from the en_dco driver while en is high and nothing with enf low.

**Run.** The restart bench at tt on a scratch copy of the block, 2026-12-21 (schematic).
