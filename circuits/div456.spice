* div456: divide-by-4/5/6 counter of kit cells (IHP SG13G2, vdd domain)
*
* Ports: vdd vss clk rstb s0 s1 out (as planned)
*   clk   500 MHz (at most 600 MHz) 1.2 V clock from cml2cmos; one sg13g2_buf_2 input
*   rstb  active-low asynchronous reset of every flop (out low, state 000)
*   s1 s0 00 = /4, 01 = /5, 10 = /6 (11 is not a valid code; it gives /6 as well)
*   out   fb, a flop output: its rising edge comes one clock-to-Q after a clk rising edge
*
* Topology: a three-flop shift register A -> B -> C whose input is one complex gate,
*   A' = NOR(B & ~s1, C & (s0 | s1))      (sg13g2_a22oi_1; ~s1 and s0|s1 are static)
* so A' = ~B (/4: 2-bit Johnson), NOR(B, C) (/5), ~C (/6: 3-bit Johnson). The state sequences
* (A B C) are 100 110 011 001 (/4), 000 100 110 011 001 (/5), 000 100 110 111 011 001 (/6);
* every /4 and /5 state lies on the /6 cycle and every /4 state on the /5 cycle, so a change of
* ratio goes straight into the new cycle. /6's Johnson ring has the unused pair 010 and 101, which
* no other cycle and no reset reaches. The output flop (sg13g2_dfrbp_2, for the 30 fF + four inverter
* inputs it drives) retimes A: fb is A one clock later, high 2 of 4, 2 of 5 or 3 of 6 clocks, and
* its rising edge carries no decode glitch and no ratio-dependent delay.
* Timing: the feedback path is one clock-to-Q plus one a22oi; the clock buffer sg13g2_buf_2 gives
* the four flops one driver and the counter one input load.
* Wire loads (estimates): Cw 5 fF on the clock net, 1 to 2 fF on the others.
* Devices: 8 kit cells (buf_2, inv_1, or2_1, a22oi_1, 3 dfrbp_1, dfrbp_2) at transistor level.
* Figures (schematic, signoff bench `dividers`, clock from cml2cmos, fb loaded by 30 fF + four
* sg13g2_inv_1; tt / slow / fast): /4, /5 and /6 each correct over every judged fb period with
* fb high 2, 2 and 3 clocks, from a 400 MHz to a 1.0 GHz clock (DCO side 1.6 to 4.0 GHz) at all
* three corners; power 0.095 / 0.085 / 0.109 mW at a 500 MHz clock. Chain delay from the DCO-side
* edge to the fb rising edge at 2.0 GHz: 735 / 1027 / 536 ps (whole chain).
.subckt div456 vdd vss clk rstb s0 s1 out
XBC   ck clk vdd vss sg13g2_buf_2
XIS1  ns1 s1 vdd vss sg13g2_inv_1
XOS   s01 s0 s1 vdd vss sg13g2_or2_1
XG    da b ns1 c s01 vdd vss sg13g2_a22oi_1
XFA   a an ck da rstb vdd vss sg13g2_dfrbp_1
XFB   b bn ck a rstb vdd vss sg13g2_dfrbp_1
XFC   c cn ck b rstb vdd vss sg13g2_dfrbp_1
XFO   out outn ck a rstb vdd vss sg13g2_dfrbp_2
* estimated wire loads
Cw1 ck vss 5f
Cw2 a vss 2f
Cw3 b vss 2f
Cw4 c vss 1f
Cw5 da vss 1f
Cw6 ns1 vss 1f
Cw7 s01 vss 1f
.ends div456
