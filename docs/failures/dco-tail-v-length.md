# dco: the npn13G2v tails' default length narrowed the tuning

**Seen.** With both tails of every stage npn13G2v at its default emitter length (le = 2.5 um),
fed from ideal tuning currents, the fast corner's frequency at an itune share of 0.45 was 1.93 GHz,
where the same ring with ideal tail currents ran at about 1.3 GHz (scratch decks, schematic, one
process a point): the share span could not bring the fast corner's lowest frequency under 1.5 GHz.

**Cause.** The tail devices' collector capacitance on the pairs' common-emitter nodes (tm, tc), as
with the wide MOS tails before (see the design-failure note on the tail capacitance): during each
transition the pairs draw more than their tails' currents, and the cross-coupled pair's
regeneration is blunted, so the slow end of the range moves up.

**Fix.** le = 1 um for every tail and both mirror diodes (the shortest the model's range allows at
these currents): 1.65 GHz at the same share, and dco_dac's span starts at a share of 0.43, where
the tuning bench gives 1.271 GHz at the fast corner (band 0 code 0).
