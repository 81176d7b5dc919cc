phases: the eight output phases at 2.0 GHz, each loaded by its next stage
*
* What it measures
*   The dco (in the sign-off, the extraction of the drawn block) fed by two bench current
*   sources that stand for dco_dac, at the itune share s that puts the ring at 2.0 GHz: a secant
*   search on s (10 ns runs, the frequency of divp - divn from 5 ns on) from s = 0.55 and 0.70,
*   three steps, then one 18 ns run at the last s. That run writes phases.dat (wrdata: time,
*   clk0 .. clk7 from 7 ns on), and `python3 -m measure.phases` prints f_ghz and
*   spacing_err_ps, the largest error of adjacent phase spacing against T / 8 (each pair's
*   spacing averaged over the record's periods), with spacing_min_ps and spacing_max_ps. No
*   trim. Ideal currents, not dco_dac: the DAC only sets the frequency; the spacing is the
*   ring's, its followers' and its buffers' (with mismatch, their own devices' samples).
*   Each phase's next stage: a kit sg13g2_buf_4 (a clock driver of the serial link's phase
*   lines), its output loaded by 20 fF, and 10 fF of wire estimate on each clkN between them
*   (about 100 um of Metal3 from the block's edge). divp/divn carry 25 fF (the first divider's
*   clock pair and wire).
*   Each run starts from the disabled state (en low) and en rises at 0.1 ns: the dco's own
*   start-up device starts the ring. A run is one mismatch sample and keeps it across the
*   search (alterparam and reset).
* Run cost: 48 ns of the dco and eight kit buffers at 4 ps steps, about 30 to 60 s of ngspice.
*
.param itot=0.663m s=0.6
Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}
Ven en 0 pwl(0 0 0.1n 0 0.15n {vdd})
Iit vcc itune {s*itot}
Iin vcc ineg {(1-s)*itot}
Xdco vcc vdd 0 itune ineg en clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divp divn dco
Cw0 clk0 0 10f
Cw1 clk1 0 10f
Cw2 clk2 0 10f
Cw3 clk3 0 10f
Cw4 clk4 0 10f
Cw5 clk5 0 10f
Cw6 clk6 0 10f
Cw7 clk7 0 10f
Xn0 y0 clk0 vdd 0 sg13g2_buf_4
Xn1 y1 clk1 vdd 0 sg13g2_buf_4
Xn2 y2 clk2 vdd 0 sg13g2_buf_4
Xn3 y3 clk3 vdd 0 sg13g2_buf_4
Xn4 y4 clk4 vdd 0 sg13g2_buf_4
Xn5 y5 clk5 vdd 0 sg13g2_buf_4
Xn6 y6 clk6 vdd 0 sg13g2_buf_4
Xn7 y7 clk7 vdd 0 sg13g2_buf_4
Cy0 y0 0 20f
Cy1 y1 0 20f
Cy2 y2 0 20f
Cy3 y3 0 20f
Cy4 y4 0 20f
Cy5 y5 0 20f
Cy6 y6 0 20f
Cy7 y7 0 20f
Cldp divp 0 25f
Cldn divn 0 25f
.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sa = 0.55
set sb = 0.70
* the frequency at sa
alterparam s = $sa
reset
tran 4p 10n 0 4p
meas tran ta when v(divp)=v(divn) rise=2 td=5n
meas tran tb when v(divp)=v(divn) rise=6 td=5n
let fx = 4/(tb - ta)
set fa = "$&fx"
destroy all
foreach step 1 2 3
  alterparam s = $sb
  reset
  tran 4p 10n 0 4p
  meas tran ta when v(divp)=v(divn) rise=2 td=5n
  meas tran tb when v(divp)=v(divn) rise=6 td=5n
  let fx = 4/(tb - ta)
  set fb = "$&fx"
  destroy all
  let sn = $sb + (2e9 - $fb) * ($sb - $sa) / ($fb - $fa)
  set sa = $sb
  set fa = $fb
  set sb = "$&sn"
  echo search step $step: s $sa gives $fa Hz, next s $sb
end
alterparam s = $sb
reset
tran 4p 18n 7n 4p
wrdata phases.dat v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7)
echo phases written at s $sb
.endc
.end
