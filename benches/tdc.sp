* tdc bench: the Vernier TDC, offset swept up and then down over 113 cycles of 100 MHz
*
* What it does
*   ref: a 100 MHz pulse (60 ps edges) through a 100 ohm source impedance into a kit
*   sg13g2_buf_2, the real driver of the detector inputs. fb: the same pulse shape, each cycle's
*   rising edge placed by a piecewise-linear source so that t(fb) - t(ref) at the detector moves
*   by 4 ps a cycle: cycles 0 and 1 (start-up, not read) at -104 ps, then up from -104 ps to
*   +116 ps (cycles 2 .. 57) and down from +112 ps to -104 ps (cycles 58 .. 112), the same 4 ps grid
*   both ways, so that a sampler that remembers its previous decision shows as transitions that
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
*                 more than one 4 ps grid step shows
*     hyst_mid_ps the largest difference of the brackets' midpoints (0 or one grid step for a
*                 memoryless TDC, more for a memory)
*     t1_ps .. t7_ps, min_step_ps, max_step_ps   up-sweep transitions, narrowest and widest step
*     valid_ns    latest output settling after the later input edge, over all cycles of both sweeps
*     held        1 when no output moves between the sample point and the next ref rising edge
*     cycles, cycles_up, cycles_down   cycles read (the cycle of the turn counts in both sweeps)
*
* Accuracy and cost: trap, reltol 1e-4, trtol 7, a 1 ns step limit, KLU as the linear solver, and
* only the written vectors saved. Against the earlier settings (trtol 3, a 100 ps limit, the
* default solver, everything saved, 125 cycles from -120 to +124 ps) every cycle that both read
* gave the same code at tt (111 cycles); at slow, fast and in mismatch samples 1 to 3, 1 to 4 of
* the 111 differ, nearly all at a transition that lies on a grid point to a fraction of a ps
* (one deck's own two sweeps read it on different sides), which moves its reading by one grid
* step (at slow t1, so the step reads 22.88 against 22.04 ps); t5 of sample 3 reads one grid
* step lower on both sweeps (12.2 against 16.4 ps). Monotonic, hyst_ps (0 to 0.08 ps) and every
* row's verdict are unchanged.
* The comparison at each corner and sample, and what was tried and not kept (reltol 3e-4
* changed the code and broke monotonic at tt; a 4 ns period moved four transitions at tt, so the
* period stays 10 ns), are in the design-failure note "tdc: the tdc bench took 10 to 12 minutes a
* run", with the runs. The offsets read from the waveforms carry up to about 1.4 ps of
* interpolation error (the readings of one grid offset in the two decks), so a transition with
* the same bracket reads a little apart. The log ends with the analysis time, the time points
* and the Newton iterations (rusage).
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
vfs fsrc 0 pwl(0 0 0.8960n 0 0.9560n {vdd} 5.8960n {vdd} 5.9560n 0 10.8960n 0 10.9560n {vdd} 15.8960n {vdd} 15.9560n 0 20.8960n 0 20.9560n {vdd} 25.8960n {vdd} 25.9560n 0 30.9000n 0 30.9600n {vdd} 35.9000n {vdd} 35.9600n 0 40.9040n 0 40.9640n {vdd} 45.9040n {vdd} 45.9640n 0 50.9080n 0 50.9680n {vdd} 55.9080n {vdd} 55.9680n 0 60.9120n 0 60.9720n {vdd} 65.9120n {vdd} 65.9720n 0 70.9160n 0 70.9760n {vdd} 75.9160n {vdd} 75.9760n 0 80.9200n 0 80.9800n {vdd} 85.9200n {vdd} 85.9800n 0 90.9240n 0 90.9840n {vdd} 95.9240n {vdd} 95.9840n 0 100.9280n 0 100.9880n {vdd} 105.9280n {vdd} 105.9880n 0 110.9320n 0 110.9920n {vdd} 115.9320n {vdd} 115.9920n 0 120.9360n 0 120.9960n {vdd} 125.9360n {vdd} 125.9960n 0 130.9400n 0 131.0000n {vdd} 135.9400n {vdd} 136.0000n 0 140.9440n 0 141.0040n {vdd} 145.9440n {vdd} 146.0040n 0 150.9480n 0 151.0080n {vdd} 155.9480n {vdd} 156.0080n 0 160.9520n 0 161.0120n {vdd} 165.9520n {vdd} 166.0120n 0 170.9560n 0 171.0160n {vdd} 175.9560n {vdd} 176.0160n 0 180.9600n 0 181.0200n {vdd} 185.9600n {vdd} 186.0200n 0 190.9640n 0 191.0240n {vdd} 195.9640n {vdd} 196.0240n 0 200.9680n 0 201.0280n {vdd} 205.9680n {vdd} 206.0280n 0 210.9720n 0 211.0320n {vdd} 215.9720n {vdd} 216.0320n 0 220.9760n 0 221.0360n {vdd} 225.9760n {vdd} 226.0360n 0 230.9800n 0 231.0400n {vdd} 235.9800n {vdd} 236.0400n 0 240.9840n 0 241.0440n {vdd} 245.9840n {vdd} 246.0440n 0 250.9880n 0 251.0480n {vdd} 255.9880n {vdd} 256.0480n 0 260.9920n 0 261.0520n {vdd} 265.9920n {vdd} 266.0520n 0 270.9960n 0 271.0560n {vdd} 275.9960n {vdd} 276.0560n 0 281.0000n 0 281.0600n {vdd} 286.0000n {vdd} 286.0600n 0 291.0040n 0 291.0640n {vdd} 296.0040n {vdd} 296.0640n 0 301.0080n 0 301.0680n {vdd} 306.0080n {vdd} 306.0680n 0 311.0120n 0 311.0720n {vdd} 316.0120n {vdd} 316.0720n 0 321.0160n 0 321.0760n {vdd} 326.0160n {vdd} 326.0760n 0 331.0200n 0 331.0800n {vdd} 336.0200n {vdd} 336.0800n 0 341.0240n 0 341.0840n {vdd} 346.0240n {vdd} 346.0840n 0 351.0280n 0 351.0880n {vdd} 356.0280n {vdd} 356.0880n 0 361.0320n 0 361.0920n {vdd} 366.0320n {vdd} 366.0920n 0 371.0360n 0 371.0960n {vdd} 376.0360n {vdd} 376.0960n 0 381.0400n 0 381.1000n {vdd} 386.0400n {vdd} 386.1000n 0 391.0440n 0 391.1040n {vdd} 396.0440n {vdd} 396.1040n 0 401.0480n 0 401.1080n {vdd} 406.0480n {vdd} 406.1080n 0 411.0520n 0 411.1120n {vdd} 416.0520n {vdd} 416.1120n 0 421.0560n 0 421.1160n {vdd} 426.0560n {vdd} 426.1160n 0 431.0600n 0 431.1200n {vdd} 436.0600n {vdd} 436.1200n 0 441.0640n 0 441.1240n {vdd} 446.0640n {vdd} 446.1240n 0 451.0680n 0 451.1280n {vdd} 456.0680n {vdd} 456.1280n 0 461.0720n 0 461.1320n {vdd} 466.0720n {vdd} 466.1320n 0 471.0760n 0 471.1360n {vdd} 476.0760n {vdd} 476.1360n 0 481.0800n 0 481.1400n {vdd} 486.0800n {vdd} 486.1400n 0 491.0840n 0 491.1440n {vdd} 496.0840n {vdd} 496.1440n 0 501.0880n 0 501.1480n {vdd} 506.0880n {vdd} 506.1480n 0 511.0920n 0 511.1520n {vdd} 516.0920n {vdd} 516.1520n 0 521.0960n 0 521.1560n {vdd} 526.0960n {vdd} 526.1560n 0 531.1000n 0 531.1600n {vdd} 536.1000n {vdd} 536.1600n 0 541.1040n 0 541.1640n {vdd} 546.1040n {vdd} 546.1640n 0 551.1080n 0 551.1680n {vdd} 556.1080n {vdd} 556.1680n 0 561.1120n 0 561.1720n {vdd} 566.1120n {vdd} 566.1720n 0 571.1160n 0 571.1760n {vdd} 576.1160n {vdd} 576.1760n 0 581.1120n 0 581.1720n {vdd} 586.1120n {vdd} 586.1720n 0 591.1080n 0 591.1680n {vdd} 596.1080n {vdd} 596.1680n 0 601.1040n 0 601.1640n {vdd} 606.1040n {vdd} 606.1640n 0 611.1000n 0 611.1600n {vdd} 616.1000n {vdd} 616.1600n 0 621.0960n 0 621.1560n {vdd} 626.0960n {vdd} 626.1560n 0 631.0920n 0 631.1520n {vdd} 636.0920n {vdd} 636.1520n 0 641.0880n 0 641.1480n {vdd} 646.0880n {vdd} 646.1480n 0 651.0840n 0 651.1440n {vdd} 656.0840n {vdd} 656.1440n 0 661.0800n 0 661.1400n {vdd} 666.0800n {vdd} 666.1400n 0 671.0760n 0 671.1360n {vdd} 676.0760n {vdd} 676.1360n 0 681.0720n 0 681.1320n {vdd} 686.0720n {vdd} 686.1320n 0 691.0680n 0 691.1280n {vdd} 696.0680n {vdd} 696.1280n 0 701.0640n 0 701.1240n {vdd} 706.0640n {vdd} 706.1240n 0 711.0600n 0 711.1200n {vdd} 716.0600n {vdd} 716.1200n 0 721.0560n 0 721.1160n {vdd} 726.0560n {vdd} 726.1160n 0 731.0520n 0 731.1120n {vdd} 736.0520n {vdd} 736.1120n 0 741.0480n 0 741.1080n {vdd} 746.0480n {vdd} 746.1080n 0 751.0440n 0 751.1040n {vdd} 756.0440n {vdd} 756.1040n 0 761.0400n 0 761.1000n {vdd} 766.0400n {vdd} 766.1000n 0 771.0360n 0 771.0960n {vdd} 776.0360n {vdd} 776.0960n 0 781.0320n 0 781.0920n {vdd} 786.0320n {vdd} 786.0920n 0 791.0280n 0 791.0880n {vdd} 796.0280n {vdd} 796.0880n 0 801.0240n 0 801.0840n {vdd} 806.0240n {vdd} 806.0840n 0 811.0200n 0 811.0800n {vdd} 816.0200n {vdd} 816.0800n 0 821.0160n 0 821.0760n {vdd} 826.0160n {vdd} 826.0760n 0 831.0120n 0 831.0720n {vdd} 836.0120n {vdd} 836.0720n 0 841.0080n 0 841.0680n {vdd} 846.0080n {vdd} 846.0680n 0 851.0040n 0 851.0640n {vdd} 856.0040n {vdd} 856.0640n 0 861.0000n 0 861.0600n {vdd} 866.0000n {vdd} 866.0600n 0 870.9960n 0 871.0560n {vdd} 875.9960n {vdd} 876.0560n 0 880.9920n 0 881.0520n {vdd} 885.9920n {vdd} 886.0520n 0 890.9880n 0 891.0480n {vdd} 895.9880n {vdd} 896.0480n 0 900.9840n 0 901.0440n {vdd} 905.9840n {vdd} 906.0440n 0 910.9800n 0 911.0400n {vdd} 915.9800n {vdd} 916.0400n 0 920.9760n 0 921.0360n {vdd} 925.9760n {vdd} 926.0360n 0 930.9720n 0 931.0320n {vdd} 935.9720n {vdd} 936.0320n 0 940.9680n 0 941.0280n {vdd} 945.9680n {vdd} 946.0280n 0 950.9640n 0 951.0240n {vdd} 955.9640n {vdd} 956.0240n 0 960.9600n 0 961.0200n {vdd} 965.9600n {vdd} 966.0200n 0 970.9560n 0 971.0160n {vdd} 975.9560n {vdd} 976.0160n 0 980.9520n 0 981.0120n {vdd} 985.9520n {vdd} 986.0120n 0 990.9480n 0 991.0080n {vdd} 995.9480n {vdd} 996.0080n 0 1000.9440n 0 1001.0040n {vdd} 1005.9440n {vdd} 1006.0040n 0 1010.9400n 0 1011.0000n {vdd} 1015.9400n {vdd} 1016.0000n 0 1020.9360n 0 1020.9960n {vdd} 1025.9360n {vdd} 1025.9960n 0 1030.9320n 0 1030.9920n {vdd} 1035.9320n {vdd} 1035.9920n 0 1040.9280n 0 1040.9880n {vdd} 1045.9280n {vdd} 1045.9880n 0 1050.9240n 0 1050.9840n {vdd} 1055.9240n {vdd} 1055.9840n 0 1060.9200n 0 1060.9800n {vdd} 1065.9200n {vdd} 1065.9800n 0 1070.9160n 0 1070.9760n {vdd} 1075.9160n {vdd} 1075.9760n 0 1080.9120n 0 1080.9720n {vdd} 1085.9120n {vdd} 1085.9720n 0 1090.9080n 0 1090.9680n {vdd} 1095.9080n {vdd} 1095.9680n 0 1100.9040n 0 1100.9640n {vdd} 1105.9040n {vdd} 1105.9640n 0 1110.9000n 0 1110.9600n {vdd} 1115.9000n {vdd} 1115.9600n 0 1120.8960n 0 1120.9560n {vdd} 1125.8960n {vdd} 1125.9560n 0)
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
tran 10p 1130n 0 1n
wrdata tdc.txt v(vdd) v(ref) v(fb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
rusage time
rusage tranpoints
rusage traniter
.endc
.end
