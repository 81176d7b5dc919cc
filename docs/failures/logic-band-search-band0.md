# logic: the band search never counted band 0

**Seen.** At the fast corner the cold start took 8.3 us to the loop's start, against 5.4 at tt:
the search took band 0, whose fine range does not reach 2.0 GHz there, and the trim then moved
to band 1 and ran again.

**Cause.** The successive approximation tries bands 4, 2 or 6, then the odd ones: band 0 is
the result when no trial is kept, and it is never counted, so the nearer-count choice had only
band 1's count and took band 0 by default.

**Fix.** Where no trial is kept, band 0 is counted (state B0) and the choice compares both
counts; where band 0 is above the target as well, band 0 is taken.
