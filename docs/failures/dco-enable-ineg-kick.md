# DCO: the top codes' frequency still moves a few nanoseconds after enable

**Seen.** With the ring disabled by switches in its tail legs, the tuning deck started each point
from the disabled state (en rising at 0.1 ns) and read 2 to 6 ns. Its post step failed at every
corner: "mean period still drifts by 0.95 %" (tt), 1.54 % (slow), 0.77 % (fast). Per point, the
single periods came within 0.2 % of their final value 1.2 to 3.1 ns after en rose everywhere but
at band 7 code 255, where it took 4.3 ns (tt), 4.4 ns (slow) and 5.5 ns (fast).

**Cause.** At band 7 code 255 the ineg mirror diode carries only the DAC's fixed 72 units (14 uA),
so its line is slow (about 1.2 ns at tt). While disabled, each cross-coupled tail's source floats
up to about 0.28 V under its open switch; on enable the source falls to vss and the four tails'
gate charge is drawn from the ineg line, which dips by about 30 mV (probe of itune, ineg, ib and
the tail nodes at tt) and recovers with that time constant. The itune line moves by 3 mV, the
DAC's gate line by 0.1 mV. At the 2.0 GHz codes ineg carries 0.23 mA, 17 times more, and the
frequency is within 0.05 % of its final value about 2 ns after enable (settle deck).

**Tried.** A charge-cancelling dummy on the ineg line (the tails' device, gate on ineg, source and
drain on en, m=2 and m=4): it overshoots, lifting ineg by 35 to 50 mV at band 7 code 255 and
dipping it at band 0, because en swings 1.2 V where the tails' sources move 0.28 to 0.44 V, and
the settling got no shorter (hand runs at tt). Not kept.

**Fix.** The tuning deck reads each point 5 to 9 ns after its start (tran's start time 5 ns), where
every point passes the post step's drift check; the top point still reads 0.04 % (tt) to 0.16 %
(slow) above the value from a start with the ring running. The circuit is left as it is: the
top codes lie far above the use range, and the relock budget is hundreds of nanoseconds.

**Run.** `signoff sim signoff/jetrelock.toml tuning` at tt, slow and fast with the 2 to 6 ns
window, then with 5 to 9 ns; hand runs of band 7 code 255 and band 0 code 255 at tt with the
mirror lines written out, with and without the dummy.
