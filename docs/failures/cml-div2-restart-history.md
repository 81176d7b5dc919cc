# cml_div2: the restart's first edge moved with the dividers' history

**Seen.** The restart bench (make restart, benches/restart.sp: both cml_div2, the level shifter
and the counter on transistors, from a 2.0 GHz sine at the DCO's least swing through its output
impedance; 13 releases of en_div from the DC standby state, after 20 ns learning restarts at
eight release phases and after 100 ns standbys at four) put the first fb edge 7.20 to 8.70 ns
after en_div at tt, and at one release phase 7.44 ns from the DC standby state, 8.39 ns after a
20 ns learning restart and 8.39 ns after a 100 ns standby: up to 0.97 ns apart at the same
phase. Counted from the source edge before the release, the first fb edges fell on four
different input edges, one input period (0.48 ns) apart. The slow and fast figures:
docs/states.md, "Restart of the divider chain".

**Cause.** With en low the latch tails are off and both collectors of every latch rest at vcc.
When en rises each latch resolves from what is left on its nodes (the decay of its last state
after a short off-time, the levels of the DC state after a long one), so each divide-by-2 starts
in either of its two phases, and the chain's 500 MHz output in any of four: which input edge the
counter's first count follows depends on the dividers' history. The learning restart (off two
reference cycles) learns an offset that a wake after a longer standby does not repeat.

A second cause showed once the latches were preset: at slow (125 C) the first fb edge from the
DC standby state came 9.665 ns after en_div against 8.239 ns after a 20 ns learning restart and
8.256 ns after a 100 ns standby at the same phase (1.43 ns; the first divider's first toggle
0.35 ns later), where tt and fast agreed within 5.5 ps. With en low each tail's switch is open
and the tail's emitter and collector nodes float on leakage: the first divider's tail emitter
sat at 0.44 V 100 ns after en fell and at 0.48 V in the DC state (a scratch copy of the restart
deck at slow with those nodes saved), and the tail's turn-on moved with it.

**Fix.** Each cml_div2 presets both latches while en is low and enf (en_dco) high: x = enf and
not en (a 250 kohm rhigh from enf, an lv nmos on en), and two hv nmos switches on x pull about
60 uA from the master's mp and the slave's sn through 33 kohm rhigh, which sets mp and sn 80 mV
under mn and sp, the state the master tracks from the slave. The first toggle after the release
then comes at a fixed input edge. With enf low (standby) the preset draws nothing; with en high
it is off. And each tail switch's drain returns to vss through 100 kohm of rhigh, so that with
en low the tail carries about 2 uA and its nodes sit at a defined level within 3 ns of en
falling (the same scratch deck: 4 ps between the DC start and the 100 ns standby at slow). Eight
devices more (39).

**Run.** make restart, tt / slow / fast, 2026-12-21 (schematic): before the preset, the same
bench on the dividers with the follower switch alone; the preset alone (slow corner's figures
above); the preset with the tails' resistors. The figures: docs/states.md.
