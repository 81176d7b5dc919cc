* tdc bench: the Vernier TDC in the loop's surroundings, offset swept up and then down over 91
* cycles of 100 MHz
*
* What it does
*   The TDC in the surroundings that the closed loop gives it (circuits/pll.spice and the loop
*   bench's transistor deck, benches/loop.tcl): ref: a 100 MHz pulse (60 ps edges, 50 % duty)
*   through 50 ohm into a kit sg13g2_buf_4, the loop deck's reference driver; fb: a pulse of the
*   same edges through 100 ohm into a kit sg13g2_buf_2 (output stage 2.24 / 1.48 um, about the
*   counter's output inverter, 2.5 / 1.5 um), high 4.0 ns of the 10 ns (mid-level to mid-level):
*   the 40 % duty of the /5 counter (fb high 2 of 5 clocks of 500 MHz, circuits/div456.spice),
*   so that fast taps fall and the flops precharge 1 ns before the reference falls, as in the
*   loop. Each cycle's fb rising edge is placed by a piecewise-linear source so that
*   t(fb) - t(ref) at the source moves from cycle to cycle: cycles 0 and 1 (start-up, not
*   read) at -116 ps, then up (cycles 2 .. 46) through -116, -104, -92 to +68 ps on a 4 ps grid,
*   +80 and +92 ps, and down (cycles 47 .. 90) through the same offsets, +80, +68 to -92 ps,
*   -104, -116 ps: the same grid both ways, so that a sampler that remembers its previous
*   decision shows as transitions that differ between the two sweeps. On ref and fb: the wire
*   estimates of pll.spice (ref 60 um, 10.8 fF; fb 85 um, 15.3 fF) and the real BB-PFD (bbpfd,
*   1.16 um of gate on each), its up and dn loaded as in the loop deck (16 fF of the logic's
*   input pins, the largest of the decoder's nets, and 4.5 fF of wire each). On q0 .. q6: the
*   logic's input pins (16 fF each, loop_body in benches/loop.tcl) and the wire estimate of
*   pll.spice (5.4 fF each).
*   The fb source is one line: for cycle k with offset o_k its points are
*   (1n + k 10n + o_k, 0), (+60p, vdd), (+60p + 3.94n, vdd), (+120p + 3.94n, 0).
*   The transient writes tdc.txt (wrdata: time, v(vdd), v(ref), v(fb), v(q0..q6));
*   measure.tdc reads it: the offset of each cycle at the detector inputs (vdd/2 crossings), the
*   outputs at the logic's sample point 5 ns after the ref rising edge, splits the sweep at its
*   largest offset, and prints
*     step_ps     mean TDC step on the up sweep: (transition 7 - transition 1) / 6
*     monotonic   1 when the up sweep and the down sweep each give clean thermometer codes whose
*                 count never falls as the offset rises and that show every count 0 .. 7, else 0
*     centre_ps   offset of the 3 -> 4 transition on the up sweep (the zero of the loop's phase
*                 error)
*     hyst_ps     the largest distance between a transition's bracket on the up sweep and on
*                 the down sweep (a bracket: the last offset read below the count and the first
*                 read at or above it); 0 for a memoryless TDC, where they overlap; a memory of
*                 more than one 4 ps grid step shows (on the fine grid, where every transition
*                 lies; see bracket_ps)
*     hyst_mid_ps the largest difference of the brackets' midpoints (0 or one grid step for a
*                 memoryless TDC, more for a memory)
*     t1_ps .. t7_ps, min_step_ps, max_step_ps   up-sweep transitions, narrowest and widest step
*     valid_ns    latest output settling after the later input edge, over all cycles of both sweeps
*     held        1 when no output moves between the sample point and the next ref rising edge
*     bracket_ps  the widest bracket of the fourteen transitions: the grid they were read on (the
*                 4 ps grid plus the offsets' interpolation error; 12 ps where a transition has
*                 moved into the coarse margin, whose readings are then that much coarser)
*     cycles, cycles_up, cycles_down   cycles read (the cycle of the turn counts in both sweeps)
*
* Accuracy and cost: trap, reltol 1e-4, trtol 7, a 1 ns step limit, KLU as the linear solver, and
* only the written vectors saved. The 4 ps grid from -92 to +68 ps at the source (about -88 to
* +72 ps at the detector, which sees each offset 2.2 to 5.5 ps later: fast to slow) holds every
* transition of the runs at tt, slow and fast (from -81.75 ps, t1 at slow, to +52.92 ps, t7 at
* fast; 2026-12-21, schematic, `signoff sim signoff/jetrelock.toml tdc --corner CORNER`); the
* 12 ps points beyond it reach more than one TDC step past the outermost transitions, so that
* the plateaus of counts 0 and 7 are read and a transition that moves out of the fine grid is
* still read, on a 12 ps bracket (bracket_ps shows it). The fb falling edge, 1 ns before the
* reference's, costs a third window of small steps each cycle: 130,228 Newton iterations at tt
* against 95,740 with the surroundings before (fb falling with ref); 6.4 min of wall time at tt
* with no other run of the study beside it (384 s; the deck before took 401 s an hour later,
* when the host, shared with other simulations, ran 4.1 ms an iteration against 2.9). A shorter period and looser truncation-error tolerances each moved codes and
* figures and were not taken (the design-failure note "tdc: the tdc bench took 10 to 12 minutes
* a run", section of 2026-12-21, with the runs); earlier, reltol 3e-4 broke monotonic at tt
* (same note). The offsets read from the waveforms carry up to about 1.7 ps of interpolation
* error, so a transition with the same bracket reads a little apart in two decks, and
* bracket_ps reads 4.2 to 4.4 ps. The log ends with the analysis time, the time points and the
* Newton iterations (rusage).
*
* Reduced copy for the closed-loop bench and the model's block figures (step and centre at a
* corner; benches/loop.tcl, tdc_start, and benches/blocks.tcl, tdc_make): copy this deck, keep
* the tdc instance, its drivers and loads, replace the one line that starts with "vfs fsrc" by
* an up-only pulse source (period 10n + STEP, first edge 1n + START, high 3.94n between its
* 60 ps edges) and the one tran line by a shorter stop time, so that the sweep still crosses
* all seven transitions (START = -132p, STEP = 6p, 45 cycles reach +132 ps), write the same
* vectors to tdc.txt in the run folder and run `python3 -m measure.tdc tdc.txt` (from the
* project's root); for an up-only sweep it prints step_ps, centre_ps and monotonic (no
* hyst_ps) and exits non-zero when the table can't be measured.
.options method=trap reltol=1e-4 trtol=7 klu
vdd vdd 0 {vdd}
vrs rsrc 0 pulse(0 {vdd} 1n 60p 60p 4.94n 10n)
vfs fsrc 0 pwl(0 0 0.8840n 0 0.9440n {vdd} 4.8840n {vdd} 4.9440n 0 10.8840n 0 10.9440n {vdd} 14.8840n {vdd} 14.9440n 0 20.8840n 0 20.9440n {vdd} 24.8840n {vdd} 24.9440n 0 30.8960n 0 30.9560n {vdd} 34.8960n {vdd} 34.9560n 0 40.9080n 0 40.9680n {vdd} 44.9080n {vdd} 44.9680n 0 50.9120n 0 50.9720n {vdd} 54.9120n {vdd} 54.9720n 0 60.9160n 0 60.9760n {vdd} 64.9160n {vdd} 64.9760n 0 70.9200n 0 70.9800n {vdd} 74.9200n {vdd} 74.9800n 0 80.9240n 0 80.9840n {vdd} 84.9240n {vdd} 84.9840n 0 90.9280n 0 90.9880n {vdd} 94.9280n {vdd} 94.9880n 0 100.9320n 0 100.9920n {vdd} 104.9320n {vdd} 104.9920n 0 110.9360n 0 110.9960n {vdd} 114.9360n {vdd} 114.9960n 0 120.9400n 0 121.0000n {vdd} 124.9400n {vdd} 125.0000n 0 130.9440n 0 131.0040n {vdd} 134.9440n {vdd} 135.0040n 0 140.9480n 0 141.0080n {vdd} 144.9480n {vdd} 145.0080n 0 150.9520n 0 151.0120n {vdd} 154.9520n {vdd} 155.0120n 0 160.9560n 0 161.0160n {vdd} 164.9560n {vdd} 165.0160n 0 170.9600n 0 171.0200n {vdd} 174.9600n {vdd} 175.0200n 0 180.9640n 0 181.0240n {vdd} 184.9640n {vdd} 185.0240n 0 190.9680n 0 191.0280n {vdd} 194.9680n {vdd} 195.0280n 0 200.9720n 0 201.0320n {vdd} 204.9720n {vdd} 205.0320n 0 210.9760n 0 211.0360n {vdd} 214.9760n {vdd} 215.0360n 0 220.9800n 0 221.0400n {vdd} 224.9800n {vdd} 225.0400n 0 230.9840n 0 231.0440n {vdd} 234.9840n {vdd} 235.0440n 0 240.9880n 0 241.0480n {vdd} 244.9880n {vdd} 245.0480n 0 250.9920n 0 251.0520n {vdd} 254.9920n {vdd} 255.0520n 0 260.9960n 0 261.0560n {vdd} 264.9960n {vdd} 265.0560n 0 271.0000n 0 271.0600n {vdd} 275.0000n {vdd} 275.0600n 0 281.0040n 0 281.0640n {vdd} 285.0040n {vdd} 285.0640n 0 291.0080n 0 291.0680n {vdd} 295.0080n {vdd} 295.0680n 0 301.0120n 0 301.0720n {vdd} 305.0120n {vdd} 305.0720n 0 311.0160n 0 311.0760n {vdd} 315.0160n {vdd} 315.0760n 0 321.0200n 0 321.0800n {vdd} 325.0200n {vdd} 325.0800n 0 331.0240n 0 331.0840n {vdd} 335.0240n {vdd} 335.0840n 0 341.0280n 0 341.0880n {vdd} 345.0280n {vdd} 345.0880n 0 351.0320n 0 351.0920n {vdd} 355.0320n {vdd} 355.0920n 0 361.0360n 0 361.0960n {vdd} 365.0360n {vdd} 365.0960n 0 371.0400n 0 371.1000n {vdd} 375.0400n {vdd} 375.1000n 0 381.0440n 0 381.1040n {vdd} 385.0440n {vdd} 385.1040n 0 391.0480n 0 391.1080n {vdd} 395.0480n {vdd} 395.1080n 0 401.0520n 0 401.1120n {vdd} 405.0520n {vdd} 405.1120n 0 411.0560n 0 411.1160n {vdd} 415.0560n {vdd} 415.1160n 0 421.0600n 0 421.1200n {vdd} 425.0600n {vdd} 425.1200n 0 431.0640n 0 431.1240n {vdd} 435.0640n {vdd} 435.1240n 0 441.0680n 0 441.1280n {vdd} 445.0680n {vdd} 445.1280n 0 451.0800n 0 451.1400n {vdd} 455.0800n {vdd} 455.1400n 0 461.0920n 0 461.1520n {vdd} 465.0920n {vdd} 465.1520n 0 471.0800n 0 471.1400n {vdd} 475.0800n {vdd} 475.1400n 0 481.0680n 0 481.1280n {vdd} 485.0680n {vdd} 485.1280n 0 491.0640n 0 491.1240n {vdd} 495.0640n {vdd} 495.1240n 0 501.0600n 0 501.1200n {vdd} 505.0600n {vdd} 505.1200n 0 511.0560n 0 511.1160n {vdd} 515.0560n {vdd} 515.1160n 0 521.0520n 0 521.1120n {vdd} 525.0520n {vdd} 525.1120n 0 531.0480n 0 531.1080n {vdd} 535.0480n {vdd} 535.1080n 0 541.0440n 0 541.1040n {vdd} 545.0440n {vdd} 545.1040n 0 551.0400n 0 551.1000n {vdd} 555.0400n {vdd} 555.1000n 0 561.0360n 0 561.0960n {vdd} 565.0360n {vdd} 565.0960n 0 571.0320n 0 571.0920n {vdd} 575.0320n {vdd} 575.0920n 0 581.0280n 0 581.0880n {vdd} 585.0280n {vdd} 585.0880n 0 591.0240n 0 591.0840n {vdd} 595.0240n {vdd} 595.0840n 0 601.0200n 0 601.0800n {vdd} 605.0200n {vdd} 605.0800n 0 611.0160n 0 611.0760n {vdd} 615.0160n {vdd} 615.0760n 0 621.0120n 0 621.0720n {vdd} 625.0120n {vdd} 625.0720n 0 631.0080n 0 631.0680n {vdd} 635.0080n {vdd} 635.0680n 0 641.0040n 0 641.0640n {vdd} 645.0040n {vdd} 645.0640n 0 651.0000n 0 651.0600n {vdd} 655.0000n {vdd} 655.0600n 0 660.9960n 0 661.0560n {vdd} 664.9960n {vdd} 665.0560n 0 670.9920n 0 671.0520n {vdd} 674.9920n {vdd} 675.0520n 0 680.9880n 0 681.0480n {vdd} 684.9880n {vdd} 685.0480n 0 690.9840n 0 691.0440n {vdd} 694.9840n {vdd} 695.0440n 0 700.9800n 0 701.0400n {vdd} 704.9800n {vdd} 705.0400n 0 710.9760n 0 711.0360n {vdd} 714.9760n {vdd} 715.0360n 0 720.9720n 0 721.0320n {vdd} 724.9720n {vdd} 725.0320n 0 730.9680n 0 731.0280n {vdd} 734.9680n {vdd} 735.0280n 0 740.9640n 0 741.0240n {vdd} 744.9640n {vdd} 745.0240n 0 750.9600n 0 751.0200n {vdd} 754.9600n {vdd} 755.0200n 0 760.9560n 0 761.0160n {vdd} 764.9560n {vdd} 765.0160n 0 770.9520n 0 771.0120n {vdd} 774.9520n {vdd} 775.0120n 0 780.9480n 0 781.0080n {vdd} 784.9480n {vdd} 785.0080n 0 790.9440n 0 791.0040n {vdd} 794.9440n {vdd} 795.0040n 0 800.9400n 0 801.0000n {vdd} 804.9400n {vdd} 805.0000n 0 810.9360n 0 810.9960n {vdd} 814.9360n {vdd} 814.9960n 0 820.9320n 0 820.9920n {vdd} 824.9320n {vdd} 824.9920n 0 830.9280n 0 830.9880n {vdd} 834.9280n {vdd} 834.9880n 0 840.9240n 0 840.9840n {vdd} 844.9240n {vdd} 844.9840n 0 850.9200n 0 850.9800n {vdd} 854.9200n {vdd} 854.9800n 0 860.9160n 0 860.9760n {vdd} 864.9160n {vdd} 864.9760n 0 870.9120n 0 870.9720n {vdd} 874.9120n {vdd} 874.9720n 0 880.9080n 0 880.9680n {vdd} 884.9080n {vdd} 884.9680n 0 890.8960n 0 890.9560n {vdd} 894.8960n {vdd} 894.9560n 0 900.8840n 0 900.9440n {vdd} 904.8840n {vdd} 904.9440n 0)
rrs rsrc rdrv 50
rfs fsrc fdrv 100
xdr ref rdrv vdd 0 sg13g2_buf_4
xdf fb fdrv vdd 0 sg13g2_buf_2
Cwref ref 0 10.8f
Cwfb fb 0 15.3f
xtdc vdd 0 ref fb q0 q1 q2 q3 q4 q5 q6 tdc
xbb vdd 0 ref fb up dn bbpfd
Clgup up 0 16f
Clgdn dn 0 16f
Cwup up 0 4.5f
Cwdn dn 0 4.5f
Clgq0 q0 0 16f
Clgq1 q1 0 16f
Clgq2 q2 0 16f
Clgq3 q3 0 16f
Clgq4 q4 0 16f
Clgq5 q5 0 16f
Clgq6 q6 0 16f
Cwq0 q0 0 5.4f
Cwq1 q1 0 5.4f
Cwq2 q2 0 5.4f
Cwq3 q3 0 5.4f
Cwq4 q4 0 5.4f
Cwq5 q5 0 5.4f
Cwq6 q6 0 5.4f
.save v(vdd) v(ref) v(fb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p 910n 0 1n
wrdata tdc.txt v(vdd) v(ref) v(fb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
rusage time
rusage tranpoints
rusage traniter
.endc
.end
