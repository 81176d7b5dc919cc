# logic: the reset gains were not the gains any bench signed off

**Seen.** The logic's reset gains (KP_ACQ 307, KI_ACQ 328, KP_TRK 246, KI_TRK 262, D_NOM 15)
were the formula's at 1.5 MHz/LSB and 15 ps, while the model built its logic with the formula's
values at 1.2 MHz/LSB and 20 ps (512 / 546 / 410 / 437) and the loop bench with per-corner gains
from each corner's measured KDCO and TDC step, a trim the logic cannot make (it measures the
DCO's gain, never the TDC's step). With its own defaults the untrimmed loop at slow would have
sat near 1.6 MHz with 1.3 dB of peaking (a linear estimate).

**Cause.** The gains were typed in three places (the RTL, the model's script, the loop bench's
formula call), each at its own design point.

**Fix.** One design point, the typical corner's figures on the extracted ring (1.47 MHz/LSB at
2.0 GHz, 20.11 ps; the CI script's run of 37e3d50): the RTL's reset gains are the formula's
there (420 / 448 / 336 / 359) and D_NOM its trim count (36 with both fb edges counted). The RTL
holds the only copy: measure.loopsim reads it (`rtl`, `gains --trimmed`, the trim's integer
arithmetic, checked against the RTL in Icarus), the co-simulation build takes it when no gain is
given, and the loop bench builds the transistor loop's logic with the gains the trim sets at
the corner's measured KDCO.

**Run.** `python3 -m pytest -q tests/test_model_loopsim.py` (2026-12-20): the RTL's gains equal
the formula's at the design point, the trimmed gains equal the RTL's own (Icarus, the
calibration bench's case 1: D 29, R 317, in use 520 554 416 444). Linear loop after the trim,
tracking gear, at each corner's block figures: 2.20 to 3.30 MHz, at most 1.01 dB.
