* tdc bench: the Vernier TDC, offset swept up and then down over 125 cycles of 100 MHz
*
* What it does
*   ref: a 100 MHz pulse (60 ps edges) through a 100 ohm source impedance into a kit
*   sg13g2_buf_2, the real driver of the detector inputs. fb: the same pulse shape, each cycle's
*   rising edge placed by a piecewise-linear source so that t(fb) - t(ref) at the detector moves
*   by 4 ps a cycle: cycles 0 and 1 (start-up, not read) at -120 ps, then up from -120 ps to
*   +124 ps (cycles 2 .. 63) and down from +120 ps to -120 ps (cycles 64 .. 124), the same 4 ps grid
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
* Accuracy and cost: trap with reltol 1e-4, trtol 3 and a 100 ps step limit gave transitions
* within about 2 ps of a run with a 10 ps step limit (flop of the earlier design); the offsets read
* from the waveforms carry about 0.5 ps of interpolation error. Run times are in the tdc circuit's
* header; a mismatch run costs one such run for each sample.
*
* Reduced copy for the closed-loop bench (step and centre at a corner): copy this deck, keep the
* tdc instance, its drivers and loads, replace the one line that starts with "vfs fsrc" by an
* up-only pulse source (period 10n + STEP, first edge 1n + START) and the one tran line by a
* shorter stop time, so that the sweep still crosses all seven transitions (START = -132p,
* STEP = 6p, 45 cycles reach +132 ps), write the same vectors to tdc.txt in the run folder and
* run `python3 -m measure.tdc tdc.txt` (from the project's root); for an up-only sweep it prints
* step_ps, centre_ps and monotonic (no hyst_ps) and exits non-zero when the table can't be
* measured.
.options method=trap reltol=1e-4 trtol=3
vdd vdd 0 {vdd}
vrs rsrc 0 pulse(0 {vdd} 1n 60p 60p 4.94n 10n)
vfs fsrc 0 pwl(0 0 0.8800n 0 0.9400n {vdd} 5.8800n {vdd} 5.9400n 0 10.8800n 0 10.9400n {vdd} 15.8800n {vdd} 15.9400n 0 20.8800n 0 20.9400n {vdd} 25.8800n {vdd} 25.9400n 0 30.8840n 0 30.9440n {vdd} 35.8840n {vdd} 35.9440n 0 40.8880n 0 40.9480n {vdd} 45.8880n {vdd} 45.9480n 0 50.8920n 0 50.9520n {vdd} 55.8920n {vdd} 55.9520n 0 60.8960n 0 60.9560n {vdd} 65.8960n {vdd} 65.9560n 0 70.9000n 0 70.9600n {vdd} 75.9000n {vdd} 75.9600n 0 80.9040n 0 80.9640n {vdd} 85.9040n {vdd} 85.9640n 0 90.9080n 0 90.9680n {vdd} 95.9080n {vdd} 95.9680n 0 100.9120n 0 100.9720n {vdd} 105.9120n {vdd} 105.9720n 0 110.9160n 0 110.9760n {vdd} 115.9160n {vdd} 115.9760n 0 120.9200n 0 120.9800n {vdd} 125.9200n {vdd} 125.9800n 0 130.9240n 0 130.9840n {vdd} 135.9240n {vdd} 135.9840n 0 140.9280n 0 140.9880n {vdd} 145.9280n {vdd} 145.9880n 0 150.9320n 0 150.9920n {vdd} 155.9320n {vdd} 155.9920n 0 160.9360n 0 160.9960n {vdd} 165.9360n {vdd} 165.9960n 0 170.9400n 0 171.0000n {vdd} 175.9400n {vdd} 176.0000n 0 180.9440n 0 181.0040n {vdd} 185.9440n {vdd} 186.0040n 0 190.9480n 0 191.0080n {vdd} 195.9480n {vdd} 196.0080n 0 200.9520n 0 201.0120n {vdd} 205.9520n {vdd} 206.0120n 0 210.9560n 0 211.0160n {vdd} 215.9560n {vdd} 216.0160n 0 220.9600n 0 221.0200n {vdd} 225.9600n {vdd} 226.0200n 0 230.9640n 0 231.0240n {vdd} 235.9640n {vdd} 236.0240n 0 240.9680n 0 241.0280n {vdd} 245.9680n {vdd} 246.0280n 0 250.9720n 0 251.0320n {vdd} 255.9720n {vdd} 256.0320n 0 260.9760n 0 261.0360n {vdd} 265.9760n {vdd} 266.0360n 0 270.9800n 0 271.0400n {vdd} 275.9800n {vdd} 276.0400n 0 280.9840n 0 281.0440n {vdd} 285.9840n {vdd} 286.0440n 0 290.9880n 0 291.0480n {vdd} 295.9880n {vdd} 296.0480n 0 300.9920n 0 301.0520n {vdd} 305.9920n {vdd} 306.0520n 0 310.9960n 0 311.0560n {vdd} 315.9960n {vdd} 316.0560n 0 321.0000n 0 321.0600n {vdd} 326.0000n {vdd} 326.0600n 0 331.0040n 0 331.0640n {vdd} 336.0040n {vdd} 336.0640n 0 341.0080n 0 341.0680n {vdd} 346.0080n {vdd} 346.0680n 0 351.0120n 0 351.0720n {vdd} 356.0120n {vdd} 356.0720n 0 361.0160n 0 361.0760n {vdd} 366.0160n {vdd} 366.0760n 0 371.0200n 0 371.0800n {vdd} 376.0200n {vdd} 376.0800n 0 381.0240n 0 381.0840n {vdd} 386.0240n {vdd} 386.0840n 0 391.0280n 0 391.0880n {vdd} 396.0280n {vdd} 396.0880n 0 401.0320n 0 401.0920n {vdd} 406.0320n {vdd} 406.0920n 0 411.0360n 0 411.0960n {vdd} 416.0360n {vdd} 416.0960n 0 421.0400n 0 421.1000n {vdd} 426.0400n {vdd} 426.1000n 0 431.0440n 0 431.1040n {vdd} 436.0440n {vdd} 436.1040n 0 441.0480n 0 441.1080n {vdd} 446.0480n {vdd} 446.1080n 0 451.0520n 0 451.1120n {vdd} 456.0520n {vdd} 456.1120n 0 461.0560n 0 461.1160n {vdd} 466.0560n {vdd} 466.1160n 0 471.0600n 0 471.1200n {vdd} 476.0600n {vdd} 476.1200n 0 481.0640n 0 481.1240n {vdd} 486.0640n {vdd} 486.1240n 0 491.0680n 0 491.1280n {vdd} 496.0680n {vdd} 496.1280n 0 501.0720n 0 501.1320n {vdd} 506.0720n {vdd} 506.1320n 0 511.0760n 0 511.1360n {vdd} 516.0760n {vdd} 516.1360n 0 521.0800n 0 521.1400n {vdd} 526.0800n {vdd} 526.1400n 0 531.0840n 0 531.1440n {vdd} 536.0840n {vdd} 536.1440n 0 541.0880n 0 541.1480n {vdd} 546.0880n {vdd} 546.1480n 0 551.0920n 0 551.1520n {vdd} 556.0920n {vdd} 556.1520n 0 561.0960n 0 561.1560n {vdd} 566.0960n {vdd} 566.1560n 0 571.1000n 0 571.1600n {vdd} 576.1000n {vdd} 576.1600n 0 581.1040n 0 581.1640n {vdd} 586.1040n {vdd} 586.1640n 0 591.1080n 0 591.1680n {vdd} 596.1080n {vdd} 596.1680n 0 601.1120n 0 601.1720n {vdd} 606.1120n {vdd} 606.1720n 0 611.1160n 0 611.1760n {vdd} 616.1160n {vdd} 616.1760n 0 621.1200n 0 621.1800n {vdd} 626.1200n {vdd} 626.1800n 0 631.1240n 0 631.1840n {vdd} 636.1240n {vdd} 636.1840n 0 641.1200n 0 641.1800n {vdd} 646.1200n {vdd} 646.1800n 0 651.1160n 0 651.1760n {vdd} 656.1160n {vdd} 656.1760n 0 661.1120n 0 661.1720n {vdd} 666.1120n {vdd} 666.1720n 0 671.1080n 0 671.1680n {vdd} 676.1080n {vdd} 676.1680n 0 681.1040n 0 681.1640n {vdd} 686.1040n {vdd} 686.1640n 0 691.1000n 0 691.1600n {vdd} 696.1000n {vdd} 696.1600n 0 701.0960n 0 701.1560n {vdd} 706.0960n {vdd} 706.1560n 0 711.0920n 0 711.1520n {vdd} 716.0920n {vdd} 716.1520n 0 721.0880n 0 721.1480n {vdd} 726.0880n {vdd} 726.1480n 0 731.0840n 0 731.1440n {vdd} 736.0840n {vdd} 736.1440n 0 741.0800n 0 741.1400n {vdd} 746.0800n {vdd} 746.1400n 0 751.0760n 0 751.1360n {vdd} 756.0760n {vdd} 756.1360n 0 761.0720n 0 761.1320n {vdd} 766.0720n {vdd} 766.1320n 0 771.0680n 0 771.1280n {vdd} 776.0680n {vdd} 776.1280n 0 781.0640n 0 781.1240n {vdd} 786.0640n {vdd} 786.1240n 0 791.0600n 0 791.1200n {vdd} 796.0600n {vdd} 796.1200n 0 801.0560n 0 801.1160n {vdd} 806.0560n {vdd} 806.1160n 0 811.0520n 0 811.1120n {vdd} 816.0520n {vdd} 816.1120n 0 821.0480n 0 821.1080n {vdd} 826.0480n {vdd} 826.1080n 0 831.0440n 0 831.1040n {vdd} 836.0440n {vdd} 836.1040n 0 841.0400n 0 841.1000n {vdd} 846.0400n {vdd} 846.1000n 0 851.0360n 0 851.0960n {vdd} 856.0360n {vdd} 856.0960n 0 861.0320n 0 861.0920n {vdd} 866.0320n {vdd} 866.0920n 0 871.0280n 0 871.0880n {vdd} 876.0280n {vdd} 876.0880n 0 881.0240n 0 881.0840n {vdd} 886.0240n {vdd} 886.0840n 0 891.0200n 0 891.0800n {vdd} 896.0200n {vdd} 896.0800n 0 901.0160n 0 901.0760n {vdd} 906.0160n {vdd} 906.0760n 0 911.0120n 0 911.0720n {vdd} 916.0120n {vdd} 916.0720n 0 921.0080n 0 921.0680n {vdd} 926.0080n {vdd} 926.0680n 0 931.0040n 0 931.0640n {vdd} 936.0040n {vdd} 936.0640n 0 941.0000n 0 941.0600n {vdd} 946.0000n {vdd} 946.0600n 0 950.9960n 0 951.0560n {vdd} 955.9960n {vdd} 956.0560n 0 960.9920n 0 961.0520n {vdd} 965.9920n {vdd} 966.0520n 0 970.9880n 0 971.0480n {vdd} 975.9880n {vdd} 976.0480n 0 980.9840n 0 981.0440n {vdd} 985.9840n {vdd} 986.0440n 0 990.9800n 0 991.0400n {vdd} 995.9800n {vdd} 996.0400n 0 1000.9760n 0 1001.0360n {vdd} 1005.9760n {vdd} 1006.0360n 0 1010.9720n 0 1011.0320n {vdd} 1015.9720n {vdd} 1016.0320n 0 1020.9680n 0 1021.0280n {vdd} 1025.9680n {vdd} 1026.0280n 0 1030.9640n 0 1031.0240n {vdd} 1035.9640n {vdd} 1036.0240n 0 1040.9600n 0 1041.0200n {vdd} 1045.9600n {vdd} 1046.0200n 0 1050.9560n 0 1051.0160n {vdd} 1055.9560n {vdd} 1056.0160n 0 1060.9520n 0 1061.0120n {vdd} 1065.9520n {vdd} 1066.0120n 0 1070.9480n 0 1071.0080n {vdd} 1075.9480n {vdd} 1076.0080n 0 1080.9440n 0 1081.0040n {vdd} 1085.9440n {vdd} 1086.0040n 0 1090.9400n 0 1091.0000n {vdd} 1095.9400n {vdd} 1096.0000n 0 1100.9360n 0 1100.9960n {vdd} 1105.9360n {vdd} 1105.9960n 0 1110.9320n 0 1110.9920n {vdd} 1115.9320n {vdd} 1115.9920n 0 1120.9280n 0 1120.9880n {vdd} 1125.9280n {vdd} 1125.9880n 0 1130.9240n 0 1130.9840n {vdd} 1135.9240n {vdd} 1135.9840n 0 1140.9200n 0 1140.9800n {vdd} 1145.9200n {vdd} 1145.9800n 0 1150.9160n 0 1150.9760n {vdd} 1155.9160n {vdd} 1155.9760n 0 1160.9120n 0 1160.9720n {vdd} 1165.9120n {vdd} 1165.9720n 0 1170.9080n 0 1170.9680n {vdd} 1175.9080n {vdd} 1175.9680n 0 1180.9040n 0 1180.9640n {vdd} 1185.9040n {vdd} 1185.9640n 0 1190.9000n 0 1190.9600n {vdd} 1195.9000n {vdd} 1195.9600n 0 1200.8960n 0 1200.9560n {vdd} 1205.8960n {vdd} 1205.9560n 0 1210.8920n 0 1210.9520n {vdd} 1215.8920n {vdd} 1215.9520n 0 1220.8880n 0 1220.9480n {vdd} 1225.8880n {vdd} 1225.9480n 0 1230.8840n 0 1230.9440n {vdd} 1235.8840n {vdd} 1235.9440n 0 1240.8800n 0 1240.9400n {vdd} 1245.8800n {vdd} 1245.9400n 0)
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
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p 1.25u 0 100p
wrdata tdc.txt v(vdd) v(ref) v(fb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.endc
.end
