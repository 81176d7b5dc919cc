# div456: A rose at reset release, off the clock edge

**Seen.** In the first cut of the TSPC counter, flop A was reset by an NMOS pulling A low and a
PMOS in series with A's pull-up. In the dividers bench at the fast corner the first fb rise after
the reset came 477 ps after the last counter clock edge, against 210 ps for every later one: A
had risen when rstb did, not on a clock edge.

**Cause.** While rstb was low, flop A's input and precharged stages kept running: from the reset
state 001 the input stage made a1 high, and with the clock high the precharged node b1 was
discharged, so only the reset PMOS held A's pull-up open. Released during the clock's high half,
A rose at once.

**Fix.** The reset now acts on flop A's input stage: rst holds a1 low and opens the input stage's
pull-up (a 1.5 um PMOS at its top), so b1 stays precharged, and an NMOS holds A low. A's pull-up is
one PMOS again. After the release a1 follows the logic only while the clock is low, so A first
changes on a clock rising edge. One device more (54).

**Run.** The dividers bench's tables at slow and fast (scratch copies), then a scratch deck of the
counter alone, clocked through a kit buffer at 0.4, 0.6 and 1.0 GHz at the three corners: the
first fb rise after reset comes within 13 ps of the later ones' delay.
