dco_range: the dco alone at the two ends of dco_dac's share, from ideal tuning currents
*
* What it measures
*   The drawn block on its own (signoff/dco.toml: the extracted netlist of the layout; by hand,
*   the schematic): the ring fed by two bench current sources that stand for dco_dac, at the
*   DAC's two ends of the itune share, s = 0.430 (band 0 code 0: 1932 of 4492 units) and
*   s = 0.800 (band 7 code 255: 3594 of 4492 units), of the DAC's 0.663 mA (its 4492 units of
*   0.148 uA: circuits/dco_dac.spice). Each point starts from the disabled state (en low) and
*   en rises at 0.1 ns, so the dco's own start-up device starts the ring; the frequency is read
*   from the differential zero crossings of divp - divn from 6 ns to 16 ns (four periods). Prints fmin_ghz
*   (s = 0.430) and fmax_ghz (s = 0.800), and swing_v, the least single-ended peak-to-peak
*   swing of divp at either point.
*   Ideal currents, not dco_dac: the DAC's sources sit at a larger Vsd than its reference diode
*   and give slightly more than the unit count (the tuning bench, with the real DAC, the bandgap
*   and the divider, holds the range rows of the whole DCO; this bench judges the drawn block).
* Loads as in the tuning bench: 20 fF on each clkN, 25 fF on divp and divn (the first divider's
* clock pair and its wire).
* Run cost: two 16 ns transients at 4 ps steps, about 30 to 60 s of ngspice.
*
.param itot=0.663m s=0.800
Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}
Ven en 0 pwl(0 0 0.1n 0 0.15n {vdd})
Iit vcc itune {s*itot}
Iin vcc ineg {(1-s)*itot}
Xdco vcc vdd 0 itune ineg en clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divp divn dco
Cl0 clk0 0 20f
Cl1 clk1 0 20f
Cl2 clk2 0 20f
Cl3 clk3 0 20f
Cl4 clk4 0 20f
Cl5 clk5 0 20f
Cl6 clk6 0 20f
Cl7 clk7 0 20f
Cldp divp 0 25f
Cldn divn 0 25f
.options method=trap
.control
set num_threads=1
let res = vector(4) * 0 - 1
let k = 0
foreach sv 0.800 0.430
  alterparam s = $sv
  reset
  tran 4p 16n 0 4p
  meas tran ta when v(divp)=v(divn) rise=2 td=6n
  meas tran tb when v(divp)=v(divn) rise=6 td=6n
  meas tran vmx max v(divp) from=6n to=16n
  meas tran vmn min v(divp) from=6n to=16n
  let res[k] = 4/(tb - ta)/1e9
  let res[k+1] = vmx - vmn
  let k = k + 2
  destroy all
end
let fmax_ghz = res[0]
let fmin_ghz = res[2]
let swing_v = res[1]
if res[3] < swing_v
  let swing_v = res[3]
end
print fmax_ghz fmin_ghz swing_v
.endc
.end
