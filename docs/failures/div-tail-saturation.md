# cml_div2: tail saturation at the input crossing

**Seen.** At the slow corner the divider bench's transient stopped with "timestep too small" in
the 1.6 and 2.0 GHz runs, each time about 0.6 of an input period into a cycle, and once named
the first divider's master tail (xd1.xqtm) as the device in trouble. The higher frequencies ran
through.

**Cause.** The latch tails mirrored the reference diode with a 0.25 V emitter drop, so their bases
sat at Vbe + 0.25 V. At the input's crossing both clock bases are at the common mode, about
vcc - 1.0 V, and the tail's collector sits one Vbe lower: the tail's base-collector junction was
forward by vcc - 1.0 V - 2 Vbe - 0.25 V, about 0.3 V at 125 C and 2.375 V, and more at the
fast corner. The slowest input edges dwell longest there. A saturating tail is also a real
fault: it drops current at every crossing.

**Fix.** The reference and tail drops are 0.1 V (reference 2 kohm, tails 0.2 kohm, tail switches
W=10u so their Ron is small beside it). The swing's spread over the corners grew (0.33 to
0.43 V against 0.32 to 0.40 V), still inside the CML interface's 300 to 450 mV. With the mirror
at 0.1 V the follower sinks' emitters would sit at 0.1 V and their Vce at 1.7 V at the fast corner,
so the followers now pull down through 11.5 kohm rppd instead.

**Run.** `signoff sim signoff/jetrelock.toml dividers --corner slow` (points 1.6 and 2.0 GHz
stopped), then 8 ns transients of the chain at each corner for the swing after the change.
