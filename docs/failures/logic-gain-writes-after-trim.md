# logic: a gain written after a calibration did not reach the loop

**Seen.** After a trim the loop ran on copies of the gains scaled at the trim, which only a new
band search or reset cleared: a gain byte written afterwards changed the register and not the
loop, and clearing trim_en did not bring the registers back, where the register map said a
gain byte takes effect when written. Found by reading the RTL; the branches bench's new case 8
fails on the RTL before the fix (3 failed checks).

**Cause.** The gains in use were chosen by `trimmed` alone, and the products were made once, in
SCALE.

**Fix.** The register block strobes a gain write; the sequencer makes the four products again
from the registers with the same ratio R (within 5 cycles); the gains in use are the trimmed
ones only where a trim has made them and trim_en is set. SCALE computes R and the products
whatever trim_en, so trim_en set or cleared after a calibration takes effect at once (a
calibration with trim_en = 0 takes about 20 cycles more).

**Run.** The logic bench, 2026-12-21: 21 cases, 0 failures; branches 43 checks (case 8: KI_TRK
written 384 with R 384 gives 576 in use; trim_en 0 the registers; trim_en 1 again 576).
