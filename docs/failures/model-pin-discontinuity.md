# model: the transient stopped while the dividers were held

**Seen.** With the planted Gray-decode slip (tests/faults/gray_decode_index.patch), the logic
bench's case `freqerr` ended in `timestep too small` at 15.263 us (ngspice, the behavioural
loop), with the logic in its safe state (cal_fail high, ring and dividers off). signoff then
read the logic bench's run as giving no value, so the fault counted as not caught; a crash is
no catch (the CI script's run of b26e37d, 2026-12-19).

**Cause.** While en_div is low the DCO model holds its phase output x at the dividers' restart
point, twake + rph Tref - Tref, through a conductance alone; rph, the reference's phase, is a
sawtooth that falls from 1 to 0 each period, so x jumped by Tref once a period. Thousands of
such jumps passed in every other run; after about 5 us held in the safe state one of them
stopped the step control.

**Fix.** A capacitance of 1 fF beside the 1 mS hold (model/dco_phase.va, cpin): x follows
the sawtooth with a 1 ps lag and no jump of its own. x counts only modulo Tref (the deck's
divider and detector read it so), and 1 ps is far below a TDC step. The same faulty case then
ran to its end (its checks fail, as the fault should make them); the logic bench without the
fault, the model's step scenario and the model bench were run again with it (figures in the
landing's notes).
