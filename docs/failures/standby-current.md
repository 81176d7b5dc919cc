# Standby: the IP draws 8.5 to 12.7 mW with its ring and dividers off

**Seen.** `make standby` (benches/standby.sp, schematic, tt / slow / fast at their own
temperatures, 2026-12-20): with en_dco and en_div low (the logic's SLEEP: ring, dividers and
level shifter off, counter in reset, codes held, bandgap and DAC running, ref running) the
analog IP draws 10.49 / 8.48 / 12.69 mW at tt / slow / fast, against 16.46 mW locked at 2.0 GHz
(tt, the closed loop's power). Each block's current (uA), the mean over two reference cycles:

| block, supply | tt | slow | fast | what draws it |
|---|---|---|---|---|
| dco, vcc | 1901 | 1663 | 2212 | the 16 emitter followers (about 0.12 mA each into their rppd pull-downs), which nothing switches |
| dco, vdd | 970 | 626 | 1736 | the 8 output buffers: both inverters of each rest at their threshold (gate and first output at 0.61 / 0.58 / 0.65 V), self-biased through the feedback rhigh |
| cml_div2 (each), vcc | 303 | 265 | 352 | its two emitter followers (tails off) |
| cml2cmos, vdd | 41 | 26 | 75 | its self-biased inverter and the inverter after it, both at the threshold (g = y = 0.61 / 0.57 / 0.64 V) |
| tdc, vdd | 89 | 78 | 103 | in every state: its shared reference divider from vdd (rppd 0.5 x 12 um over 0.5 x 24 um, about 64 uA at tt by its sizes) and the rest of its static current |
| dco_dac, vcc | 832 | 738 | 728 | the 0.663 mA total into the ring's mirror diodes and the 150 uA reference: kept running by design (below) |
| bgr, vcc | 312 | 279 | 274 | its core, and the 150 uA it sources into the dividers' three reference diodes while they are off |
| bbpfd, vdd | 34 | 24 | 0.0 | see below |
| div456, kit buffers, dac vdd | under 0.02 | | | |

So about 8 mW at tt (the followers 1.9 + 0.6 mA from vcc, the buffers and inverters at their
threshold 1.0 mA from vdd, the TDC's divider, ib_div into stopped dividers) is drawn for nothing.
The DAC's 2.1 mW is the price of the relock: its sources stay in saturation and its gate line
and the ring's mirror diodes stay biased, so that nothing moves in the DAC on wake (the
architecture notes, "Port changes from the block plan"; docs/failures/dco-dac-enable.md).
The BB-PFD's figure is the bench's: it starts every node from 0 V, and with fb never running the
fb flop's floating edge node stays where that start left it, which draws up to 34 uA in the
gates on it; in the IP's standby that node floats high (1.13 V or more over 2 us at slow, the
wake bench), as in the first form of this bench (an operating-point start), which gave the
BB-PFD 1.9 uA at tt with every other block within 0.1 % of the figures above.

**Cause.** Only the ring's tails and the CML tails are switched by the enables; everything
self-biased or resistively loaded keeps its current.

**Fix proposed (not made; each needs its bench again).**
- dco followers: return the 8 buffer followers' and the 8 divider and dummy followers' rppd
  pull-downs to vss through two sg13_hv_nmos switches (gate en; one per group of eight, wide
  enough that the group's shared drop stays small: sized on the phases bench), thick oxide because with the
  current off the pull-downs' lower ends rise toward the emitters, within a junction of vcc.
  Saves about 1.9 mA of vcc at tt. Device count 144 to 146 (the limit is 150). The shared
  return couples the phases by its drop: the phases bench, the tuning bench and the drawing.
- dco buffers: feed the eight first inverters' sources from vdd through one sg13_lv_pmos header
  (gate enb, the enable inverter's output that the start-up device already uses): with it off
  the first inverters' outputs fall toward vss and the second inverters rest with their inputs low,
  static; 147 devices with the follower switches. Saves about 1.0 mA of vdd at tt. The header
  carries the first inverters' current while running, so its drop is shared by the eight
  phases: the phases bench decides its width. (An NMOS pull-down on each gate node would leave
  vdd / 82 kohm, 15 uA, in each feedback resistor and take the block to 152 devices.)
- cml_div2 followers: the same hv-NMOS switch under each follower's pull-down (gate en), two per
  divider; saves about 0.6 mA of vcc. The next stage's input pair then sits with its bases near
  vcc and its tails off: its Vce stays low.
- cml2cmos: make the self-biased stage a kit sg13g2_nor2_1 (`XIA y g enb vdd vss
  sg13g2_nor2_1`) with enb from a kit sg13g2_inv_1 on en: with en low y is 0, the feedback
  pulls g to 0 and both inverters are static, 0 uA; the NOR's threshold and gain differ from
  inv_1's, so the dividers bench (chain delay) and the bias settling after wake (design-failure
  note "Level shifter: the divider chain's delay drifted for 100 ns after start-up") again.
- tdc: a switch in its reference divider needs an enable port the TDC does not have; left as it
  is (89 uA at tt).
- bgr: ib_div's 150 uA into the stopped dividers could be steered off, but the dividers' bias
  lines would then restart on every wake; left as it is.
With all of these the standby would draw the DAC, the bandgap and the TDC: about 3 mW at tt.

**Run.** `make standby` on 2026-12-20 (three runs, one thread, 660 s); the first form of the
deck (an operating point, ref from 5 ns) in an earlier `make standby` that ran tt, 27 C and
stopped at tt, -40 C (its operating point), then withdrawn.
