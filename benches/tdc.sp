* tdc bench: the Vernier TDC, offset swept over 125 cycles of 100 MHz
*
* What it does
*   ref: a 100 MHz pulse (60 ps edges) through a 100 ohm source impedance into a kit
*   sg13g2_buf_2, the real driver of the detector inputs. fb: the same, with a period 2 ps longer,
*   so that t(fb) - t(ref) at the detector moves by +2 ps each cycle, from -124 ps in the first
*   cycle to +124 ps in the last (cycles 0 and 1 are start-up and are not read). In the design the
*   bbpfd hangs on the same ref and fb; its input on each is a kit flop's clock pin, whose first
*   stage is the same inverter as a kit sg13g2_inv_1, so an inv_1 on each stands for it (the
*   bbpfd bench measures the BB-PFD itself). Each input also carries an estimated wire load
*   (Cw, 3 fF, an estimate). Each output drives a kit sg13g2_inv_1 input, the logic's input,
*   through an estimated wire (Cw, 2 fF).
*   The transient writes tdc.txt (wrdata: time, v(vdd), v(ref), v(fb), v(q0..q6));
*   measure.tdc reads it: the offset of each cycle at the detector inputs (vdd/2 crossings), the
*   outputs at the logic's sample point 5 ns after the ref rising edge, and prints
*     step_ps     mean TDC step: (transition 7 - transition 1) / 6
*     monotonic   1 for clean thermometer codes whose count never falls as the offset rises and
*                 that show every count 0 .. 7, else 0
*     centre_ps   offset of the 3 -> 4 transition (the zero of the loop's phase error)
*     t1_ps .. t7_ps, min_step_ps, max_step_ps   the transitions and the narrowest and widest step
*     valid_ns    latest output settling after the later input edge, over all cycles
*     held        1 when no output moves between the sample point and the next ref rising edge
*     cycles      cycles read
*
* Accuracy and cost: trap with reltol 1e-4, trtol 3 and a 100 ps step limit gave transitions
* within about 2 ps of a run with a 10 ps step limit; the offsets read from the waveforms carry
* about 0.5 ps of interpolation error. One corner took 7.4 min (tt) and 7.0 min (slow) of
* ngspice wall time on one core; a mismatch run costs that for each sample.
*
* Reduced copy for the closed-loop bench (step and centre at a corner): copy this deck, keep the
* tdc instance, its drivers and loads, change the fb source's period (10n + STEP), its first edge
* (1n + START) and the tran stop time so that the sweep still crosses all seven transitions
* (the centre lies within a few tens of ps of zero and the step is 10 to 25 ps: START = -100p,
* STEP = 4p, 52 cycles reach +100 ps), write the same vectors to tdc.txt in the run folder and run
* `python3 -m measure.tdc tdc.txt` (from the project's root); it prints
* step_ps and centre_ps and exits non-zero when the table can't be measured.
.options method=trap reltol=1e-4 trtol=3
vdd vdd 0 {vdd}
vrs rsrc 0 pulse(0 {vdd} 1n 60p 60p 4.94n 10n)
vfs fsrc 0 pulse(0 {vdd} 0.876n 60p 60p 4.94n 10.002n)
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
