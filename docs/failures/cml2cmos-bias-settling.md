# Level shifter: the divider chain's delay drifted for 100 ns after start-up

**Seen.** In the closed loop at tt the phase error ran 4 to 5 TDC steps further negative after
the first correction than the behavioural loop predicts (-11.2 steps against -7.4), and at the
slow corner -13.3 steps. A 160 ns run of the whole transistor deck with the logic held in reset
(codes fixed) showed the DCO's frequency steady from 15 ns on (2.00545 to 2.00599 GHz in 10 ns
windows), while the feedback period was 9.720, 9.905, 9.942, 9.954, 9.962 ... 9.971 ns: the
delay from a DCO edge to the feedback edge fell from 386 ps at 29 ns to 321 ps at 39 ns (the
loop's first compared edge) and 252 ps at 150 ns, about 20 ns a time constant. The loop sees
those 69 ps after its first compared edge as a phase ramp, that is as a frequency error.

**Cause.** cml2cmos couples the preamp's collector into a kit inverter self-biased at its
threshold by a 200 kohm feedback resistor. Against a static input (the dividers at rest) the
coupling capacitor holds the static collector level; once the dividers run, it must charge to
the switching waveform's mean through the feedback resistor, with the switching inverter's
duty-cycle feedback only halving the time constant (200 kohm x 150 fF / about 2.3). While the
coupled node moves, the inverter's crossing, and so the chain's delay, drifts.

**Fix.** Feedback resistor 50 kohm (rhigh 0.5 x 18 um): the same 100 ns deck settles the chain
delay within 1 ps by 30 ns (183.4 ps at 37 ns, 182.5 ps at 97 ns). The input's high-pass
corner moves to about 150 MHz, still under the 400 to 600 MHz that it passes; the dividers
bench divides correctly at every swept input (1.6 to 4.0 GHz) at tt, slow and fast, and the
chain delay at 2.0 GHz fell from 602 / 842 / 438 ps to 529 / 756 / 386 ps. The same settling
follows every wake from standby, which gates the dividers.

**Run.** Hand decks of the whole loop at tt (the loop bench's pre-run deck, 160 ns and 100 ns,
logic held in reset), schematic; `signoff sim signoff/jetrelock.toml dividers` at tt, slow and
fast.
