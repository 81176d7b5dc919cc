* tdc bench: the Vernier TDC, offset swept up and then down over 91 cycles of 100 MHz
*
* What it does
*   ref: a 100 MHz pulse (60 ps edges) through a 100 ohm source impedance into a kit
*   sg13g2_buf_2, the real driver of the detector inputs. fb: the same pulse shape, each cycle's
*   rising edge placed by a piecewise-linear source so that t(fb) - t(ref) at the detector moves
*   from cycle to cycle: cycles 0 and 1 (start-up, not read) at -100 ps, then up (cycles 2 .. 46)
*   through -100, -88, -76 to +84 ps on a 4 ps grid, +96 and +108 ps, and down (cycles 47 .. 90)
*   through the same offsets, +96, +84 to -76 ps, -88, -100 ps: the same grid both ways, so that
*   a sampler that remembers its previous decision shows as transitions that
*   differ between the two sweeps. In the design the bbpfd hangs on the same ref and fb; its
*   input on each is a kit flop's clock pin, whose first stage is the same inverter as a kit
*   sg13g2_inv_1, so an inv_1 on each stands for it (the bbpfd bench measures the BB-PFD
*   itself). Each input also carries an estimated wire load (Cw, 3 fF, an estimate). Each output
*   drives a kit sg13g2_inv_1 input, the logic's input, through an estimated wire (Cw, 2 fF).
*   The fb source is one line: for cycle k with offset o_k its points are
*   (1n + k 10n + o_k, 0), (+60p, vdd), (+60p + 4.94n, vdd), (+120p + 4.94n, 0).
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
* only the written vectors saved. The 4 ps grid from -76 to +84 ps holds every transition of
* every run at tt, slow, fast and in mismatch samples 1 to 10 (from -70.79 ps, t1 at slow, to
* +76.83 ps, t7 in sample 5) with one grid point to spare at each end; the 12 ps points beyond
* it reach more than one TDC step past the outermost transitions (-70.79 - 22.88 = -93.67 ps at
* slow, 76.83 + 21.51 = 98.34 ps in sample 5), so that the plateaus of counts 0 and 7 are read
* and a transition that moves out of the fine grid is still read, on a 12 ps bracket. Against
* the earlier sweep (113 cycles: -104 to +116 ps and back, the 4 ps grid throughout) every
* cycle that both decks read (90) gave the same code at tt, slow, fast and in samples 1 to 3, and
* every figure there agrees to 1e-3 but valid_ns in sample 3 (1.247 against 1.241 ns: the down
* sweep's different history, amplified by a near-metastable resolve a few ps above t7); in
* samples 4 to 10 every figure equals, to two decimals, that of the earlier sweep's runs
* (2026-12-20, schematic; the design-failure note "tdc: the tdc bench took 10 to 12 minutes a
* run", second section). The cost is 20% less: 95,740 Newton iterations
* at tt against 119,548 (89,824 .. 99,555 over the thirteen runs). Nearly all of it lies at the
* edges (94% of the time points in the 1.25 ns after the rising and the falling edges, where the
* reference's slow line and the flops move at steps of about 12 ps), so it follows the number
* of cycles; the rest of the cycle is 6% of the points. A run took 4.4 to 6.7 min of ngspice
* wall time at a load average of 3.7 to 9.7 on the 8-core host (2026-12-20; none ran alone;
* side by side at tt 300 s against 379 s for the earlier sweep).
* What was tried and not kept (reltol 3e-4 changed the code and broke monotonic at tt; a 4 ns
* period moved four transitions at tt, so the period stays 10 ns; the fb pulse falling with the
* ref pulse saved 2% of the iterations) is in the same note, with the runs. The offsets read
* from the waveforms carry up to about 1.7 ps of interpolation error, so a transition with the
* same bracket reads a little apart in two decks, and bracket_ps reads 4.1 to 4.8 ps. The log
* ends with the analysis time, the time points and the Newton iterations (rusage).
*
* Reduced copy for the closed-loop bench (step and centre at a corner): copy this deck, keep the
* tdc instance, its drivers and loads, replace the one line that starts with "vfs fsrc" by an
* up-only pulse source (period 10n + STEP, first edge 1n + START) and the one tran line by a
* shorter stop time, so that the sweep still crosses all seven transitions (START = -132p,
* STEP = 6p, 45 cycles reach +132 ps), write the same vectors to tdc.txt in the run folder and
* run `python3 -m measure.tdc tdc.txt` (from the project's root); for an up-only sweep it prints
* step_ps, centre_ps and monotonic (no hyst_ps) and exits non-zero when the table can't be
* measured.
.options method=trap reltol=1e-4 trtol=7 klu
vdd vdd 0 {vdd}
vrs rsrc 0 pulse(0 {vdd} 1n 60p 60p 4.94n 10n)
vfs fsrc 0 pwl(0 0 0.9000n 0 0.9600n {vdd} 5.9000n {vdd} 5.9600n 0 10.9000n 0 10.9600n {vdd} 15.9000n {vdd} 15.9600n 0 20.9000n 0 20.9600n {vdd} 25.9000n {vdd} 25.9600n 0 30.9120n 0 30.9720n {vdd} 35.9120n {vdd} 35.9720n 0 40.9240n 0 40.9840n {vdd} 45.9240n {vdd} 45.9840n 0 50.9280n 0 50.9880n {vdd} 55.9280n {vdd} 55.9880n 0 60.9320n 0 60.9920n {vdd} 65.9320n {vdd} 65.9920n 0 70.9360n 0 70.9960n {vdd} 75.9360n {vdd} 75.9960n 0 80.9400n 0 81.0000n {vdd} 85.9400n {vdd} 86.0000n 0 90.9440n 0 91.0040n {vdd} 95.9440n {vdd} 96.0040n 0 100.9480n 0 101.0080n {vdd} 105.9480n {vdd} 106.0080n 0 110.9520n 0 111.0120n {vdd} 115.9520n {vdd} 116.0120n 0 120.9560n 0 121.0160n {vdd} 125.9560n {vdd} 126.0160n 0 130.9600n 0 131.0200n {vdd} 135.9600n {vdd} 136.0200n 0 140.9640n 0 141.0240n {vdd} 145.9640n {vdd} 146.0240n 0 150.9680n 0 151.0280n {vdd} 155.9680n {vdd} 156.0280n 0 160.9720n 0 161.0320n {vdd} 165.9720n {vdd} 166.0320n 0 170.9760n 0 171.0360n {vdd} 175.9760n {vdd} 176.0360n 0 180.9800n 0 181.0400n {vdd} 185.9800n {vdd} 186.0400n 0 190.9840n 0 191.0440n {vdd} 195.9840n {vdd} 196.0440n 0 200.9880n 0 201.0480n {vdd} 205.9880n {vdd} 206.0480n 0 210.9920n 0 211.0520n {vdd} 215.9920n {vdd} 216.0520n 0 220.9960n 0 221.0560n {vdd} 225.9960n {vdd} 226.0560n 0 231.0000n 0 231.0600n {vdd} 236.0000n {vdd} 236.0600n 0 241.0040n 0 241.0640n {vdd} 246.0040n {vdd} 246.0640n 0 251.0080n 0 251.0680n {vdd} 256.0080n {vdd} 256.0680n 0 261.0120n 0 261.0720n {vdd} 266.0120n {vdd} 266.0720n 0 271.0160n 0 271.0760n {vdd} 276.0160n {vdd} 276.0760n 0 281.0200n 0 281.0800n {vdd} 286.0200n {vdd} 286.0800n 0 291.0240n 0 291.0840n {vdd} 296.0240n {vdd} 296.0840n 0 301.0280n 0 301.0880n {vdd} 306.0280n {vdd} 306.0880n 0 311.0320n 0 311.0920n {vdd} 316.0320n {vdd} 316.0920n 0 321.0360n 0 321.0960n {vdd} 326.0360n {vdd} 326.0960n 0 331.0400n 0 331.1000n {vdd} 336.0400n {vdd} 336.1000n 0 341.0440n 0 341.1040n {vdd} 346.0440n {vdd} 346.1040n 0 351.0480n 0 351.1080n {vdd} 356.0480n {vdd} 356.1080n 0 361.0520n 0 361.1120n {vdd} 366.0520n {vdd} 366.1120n 0 371.0560n 0 371.1160n {vdd} 376.0560n {vdd} 376.1160n 0 381.0600n 0 381.1200n {vdd} 386.0600n {vdd} 386.1200n 0 391.0640n 0 391.1240n {vdd} 396.0640n {vdd} 396.1240n 0 401.0680n 0 401.1280n {vdd} 406.0680n {vdd} 406.1280n 0 411.0720n 0 411.1320n {vdd} 416.0720n {vdd} 416.1320n 0 421.0760n 0 421.1360n {vdd} 426.0760n {vdd} 426.1360n 0 431.0800n 0 431.1400n {vdd} 436.0800n {vdd} 436.1400n 0 441.0840n 0 441.1440n {vdd} 446.0840n {vdd} 446.1440n 0 451.0960n 0 451.1560n {vdd} 456.0960n {vdd} 456.1560n 0 461.1080n 0 461.1680n {vdd} 466.1080n {vdd} 466.1680n 0 471.0960n 0 471.1560n {vdd} 476.0960n {vdd} 476.1560n 0 481.0840n 0 481.1440n {vdd} 486.0840n {vdd} 486.1440n 0 491.0800n 0 491.1400n {vdd} 496.0800n {vdd} 496.1400n 0 501.0760n 0 501.1360n {vdd} 506.0760n {vdd} 506.1360n 0 511.0720n 0 511.1320n {vdd} 516.0720n {vdd} 516.1320n 0 521.0680n 0 521.1280n {vdd} 526.0680n {vdd} 526.1280n 0 531.0640n 0 531.1240n {vdd} 536.0640n {vdd} 536.1240n 0 541.0600n 0 541.1200n {vdd} 546.0600n {vdd} 546.1200n 0 551.0560n 0 551.1160n {vdd} 556.0560n {vdd} 556.1160n 0 561.0520n 0 561.1120n {vdd} 566.0520n {vdd} 566.1120n 0 571.0480n 0 571.1080n {vdd} 576.0480n {vdd} 576.1080n 0 581.0440n 0 581.1040n {vdd} 586.0440n {vdd} 586.1040n 0 591.0400n 0 591.1000n {vdd} 596.0400n {vdd} 596.1000n 0 601.0360n 0 601.0960n {vdd} 606.0360n {vdd} 606.0960n 0 611.0320n 0 611.0920n {vdd} 616.0320n {vdd} 616.0920n 0 621.0280n 0 621.0880n {vdd} 626.0280n {vdd} 626.0880n 0 631.0240n 0 631.0840n {vdd} 636.0240n {vdd} 636.0840n 0 641.0200n 0 641.0800n {vdd} 646.0200n {vdd} 646.0800n 0 651.0160n 0 651.0760n {vdd} 656.0160n {vdd} 656.0760n 0 661.0120n 0 661.0720n {vdd} 666.0120n {vdd} 666.0720n 0 671.0080n 0 671.0680n {vdd} 676.0080n {vdd} 676.0680n 0 681.0040n 0 681.0640n {vdd} 686.0040n {vdd} 686.0640n 0 691.0000n 0 691.0600n {vdd} 696.0000n {vdd} 696.0600n 0 700.9960n 0 701.0560n {vdd} 705.9960n {vdd} 706.0560n 0 710.9920n 0 711.0520n {vdd} 715.9920n {vdd} 716.0520n 0 720.9880n 0 721.0480n {vdd} 725.9880n {vdd} 726.0480n 0 730.9840n 0 731.0440n {vdd} 735.9840n {vdd} 736.0440n 0 740.9800n 0 741.0400n {vdd} 745.9800n {vdd} 746.0400n 0 750.9760n 0 751.0360n {vdd} 755.9760n {vdd} 756.0360n 0 760.9720n 0 761.0320n {vdd} 765.9720n {vdd} 766.0320n 0 770.9680n 0 771.0280n {vdd} 775.9680n {vdd} 776.0280n 0 780.9640n 0 781.0240n {vdd} 785.9640n {vdd} 786.0240n 0 790.9600n 0 791.0200n {vdd} 795.9600n {vdd} 796.0200n 0 800.9560n 0 801.0160n {vdd} 805.9560n {vdd} 806.0160n 0 810.9520n 0 811.0120n {vdd} 815.9520n {vdd} 816.0120n 0 820.9480n 0 821.0080n {vdd} 825.9480n {vdd} 826.0080n 0 830.9440n 0 831.0040n {vdd} 835.9440n {vdd} 836.0040n 0 840.9400n 0 841.0000n {vdd} 845.9400n {vdd} 846.0000n 0 850.9360n 0 850.9960n {vdd} 855.9360n {vdd} 855.9960n 0 860.9320n 0 860.9920n {vdd} 865.9320n {vdd} 865.9920n 0 870.9280n 0 870.9880n {vdd} 875.9280n {vdd} 875.9880n 0 880.9240n 0 880.9840n {vdd} 885.9240n {vdd} 885.9840n 0 890.9120n 0 890.9720n {vdd} 895.9120n {vdd} 895.9720n 0 900.9000n 0 900.9600n {vdd} 905.9000n {vdd} 905.9600n 0)
rrs rsrc rdrv 100
rfs fsrc fdrv 100
xdr ref rdrv vdd 0 sg13g2_buf_2
xdf fb fdrv vdd 0 sg13g2_buf_2
Cwref ref 0 3f
Cwfb fb 0 3f
xtdc vdd 0 ref fb q0 q1 q2 q3 q4 q5 q6 tdc
xbbr bbr ref vdd 0 sg13g2_inv_1
xbbf bbf fb vdd 0 sg13g2_inv_1
xl0 l0 q0 vdd 0 sg13g2_inv_1
xl1 l1 q1 vdd 0 sg13g2_inv_1
xl2 l2 q2 vdd 0 sg13g2_inv_1
xl3 l3 q3 vdd 0 sg13g2_inv_1
xl4 l4 q4 vdd 0 sg13g2_inv_1
xl5 l5 q5 vdd 0 sg13g2_inv_1
xl6 l6 q6 vdd 0 sg13g2_inv_1
Cwq0 q0 0 2f
Cwq1 q1 0 2f
Cwq2 q2 0 2f
Cwq3 q3 0 2f
Cwq4 q4 0 2f
Cwq5 q5 0 2f
Cwq6 q6 0 2f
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
