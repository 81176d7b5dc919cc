# Bench trap: the bandgap's XQ4 stops the transient as vcc collapses

**Seen.** With the bandgap's diode-connected collector devices and its current-sensing PTAT
start-up (schematic, 2026-12-21, one ngspice run each):
- `make bgr-startup` by gear (the bench's integration then) stopped at tt, 125 C at 20.05 us:
  timestep too small in b05's XQ4, 47 ns into that instance's fall of vcc (100 ns to 0.5 V),
  with vcc at 1.57 V. The same deck by trap with xmu = 0.45 stopped at the same place, and by
  gear with itl4 = 100 too; by plain trap it ran through (37 s).
- `make supply-ramps` by trap with at most 2 ns a step stopped at slow at 2.406 us: timestep too
  small in copy d10's bandgap XQ4, 5.6 ns into vcc's 10 ns fall with vdd up.

**Cause.** As vcc falls, z (XQ4's collector, XMP1's diode node) follows it down while y (XQ4's
base) is held by its 10 x 10 um capacitor: at z about 0.6 V under y XQ4's base-collector
junction opens and XQ4 saturates (b05 alone, by gear: y rises by 70 mV and the current falls from 137 to 97 uA within 11 ns). Where it happens among
other instances or copies that share the time step, Newton stops converging and the step
collapses. Numerical, not the circuit's: b05's instance alone runs through by gear and by trap,
the whole start-up deck by trap, and the supply-ramps deck at slow with at most 1 ns a step and
with xmu = 0.45. The same event stopped the earlier forms (the first cut by trap at fast,
-40 C; the diodes alone by gear at fast, -40 C; the first current-sensing form by trap at fast,
125 C), so no integration is known to be safe for every form.

**Fix (with that form; not on the tree, as the form was not kept: docs/failures/bgr-startup-vce.md,
third attempt).** benches/bgr_startup.sp by trap (accuracy against gear at the eight points where both
ran: settling within 0.34 ns, Vce within 5.7 mV, overshoot within 0.22 points, flags equal);
benches/supply_ramps.sp with at most 1 ns a step, still by trap (306 s for three corners; the
three 2 ns runs with xmu = 0.45 took 170 s). The damped trap (xmu = 0.45) was not taken for the supply-ramps deck: with it
every copy's driving cml_div2 came to rest balanced at tt (both outputs 1.868 V; by plain trap
each falls to one side, 2.140 / 1.597 V) and the static Vce at tt read 1.142 V instead of
1.255 V. That deck's dividers have static inputs and nothing tips their latch but the
integration's own error, so their resting side, and whether they balance, is a property of the
run: at fast the two 1 us copies' dividers rest balanced with the diodes at 2 ns a step (both)
and at 1 ns (d1000 alone; the level shifter's Vce 1.787 V there), while with the first form's
resistors at 2 ns they fell to one side (d1000 1.628 V, `make supply-ramps` of 2026-12-20). The level shifter's
figures of that bench carry that uncertainty.
On the tree (the collector resistors) both benches keep their integration, by which they ran.

**Run.** `make bgr-startup` by gear and by trap, `make supply-ramps` by trap at 2 ns, by trap
with xmu = 0.45 and by trap at 1 ns (2026-12-21); scratch copies of the stopped decks (b05
alone, by gear and by trap; the whole start-up deck by trap with xmu = 0.45 and by gear with
itl4 = 100; the supply-ramps deck at slow with at most 1 ns and with xmu = 0.49, which stopped
in d10's XQ6).
