# Dividers bench: a correct divide judged wrong where an output edge meets an input edge

**Seen.** After the level shifter's feedback resistor changed, the dividers bench at tt gave
fmax_ghz = 2.4: at a 2.8 GHz input the /4 window failed its check that each feedback period
holds 16 input edges (counts 16 and 17), while every stage's own count (2, 2, 1, 4) was right,
and 3.2 to 4.0 GHz passed.

**Cause.** The chain delay at tt (529 ps) is 1.48 input periods at 2.8 GHz, so every feedback
edge came within 1 to 6 ps of an input edge, on either side as the delay still settled in the
first window. Counting input edges between consecutive output edges then flips between 16 and
17 with no fault in the circuit: a measurement artefact.

**Fix.** measure.dividers divides() counts between boundaries set midway between input edges
(each output edge moved back by the output's common delay after its input edge, plus half an
input period). A skipped or extra edge on either side, or a delay that wanders by more than half
an input period, still fails (tests/test_dividers.py). The tables of that run re-judged: fmax 4.0
GHz at tt, slow and fast.

**Run.** `signoff sim signoff/jetrelock.toml dividers --corner tt` (and slow, fast), its tables
re-judged by `python3 -m measure.dividers`.
