# tdc: Vernier step spread over the corners with a capacitor-loaded slow line

**Seen.** First cut: both lines of kit sg13g2_buf_1 cells, the slow line's taps loaded with a
cap_cmim (2 x 2 um) on top of the flop's data input, the fast line's taps with the flop's clock
input. The tap-delay difference (the step) was 6.9 ps at fast, 14.1 ps at tt and 25.5 ps at
slow: a spread of 3.7 to 1 against the specification's window of 10 to 25 ps (2.5 to 1).
A bare buf_1 slow line against a buf_2 fast line gave almost no step at all (0.4 ps at tt).

**Cause.** The step is the difference of two gate delays, each a drive resistance times a load.
A capacitor on the slow taps makes the step the transistors' drive resistance times that
capacitor: it moves with the transistor corner (the bare delay moves about 2.1 to 1 from slow
to fast), and the capacitor corner moves it further the same way (wcs more capacitance, at the
slow corner).

**Fix.** The slow cell became a buf_1 followed by an rppd resistor into the tap, so that the
main part of the step is the resistor times the next cell's and the flop's input capacitance
(it moves about 10% with the resistor corner only). The flop's clock input loads the fast
taps more than its data input loads the slow taps; that difference scales with the transistor
corner and works against the RC term, so the flop's clock devices and the resistor length set
the two against each other. With rppd 0.5 x 7.5 um and the lighter clock devices the
tap-delay difference was 18.6 / 18.0 / 18.6 ps at tt / slow / fast; 6.5 um gave
14.4 / 13.2 / 15.2 ps; the design uses 7 um.

**Run.** Tap-delay bench (one ref and fb edge together, the delay difference of taps 6 and 0
over six), schematic, at tt, slow and fast, with each variant of the slow cell.

**Seen after.** With the wire estimates added (0.5 fF on each tap and on each resistor's
driver node) the 7 um resistor gave a 20.4 ps mean step at tt in the tdc bench (steps 18 to 24
ps) and a 20.5 ps tap-delay difference: the driver-node estimate adds to the slow cell only.
The resistor was shortened to 6 um: tap-delay difference 16.2 / 16.0 / 16.2 ps at
tt / slow / fast (tap-delay bench, schematic, with the estimates).
