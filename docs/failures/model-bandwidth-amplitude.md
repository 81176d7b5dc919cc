# model: the quantised loop's bandwidth depends on the tone's amplitude

**Seen.** The bw scenario's response at one TDC step of reference phase modulation gave
1.42 / 1.98 / 2.86 MHz at slow / tt / fast (the linear estimate of the tracking gear is
2.73 MHz at every corner after trim), with |H| flat between 2.0 and 3.0 MHz at tt.

**Cause.** At one step the TDC's quantisation and the modulator's dither set the loop's
effective small-signal gain: least dither (slow: one LSB moves the edge by 0.16 step) gives the
lowest gain.

**Fix.** The tones are 1.25 steps: 2.12 / 3.11 / 3.38 MHz. At 1.5 steps the fast corner's
phase error left the lock detector's +-2-step window, the gear shifted, and the bench refuses a
response measured with a loss of lock during the tones.
