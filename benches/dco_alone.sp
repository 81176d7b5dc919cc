dco_alone: simulation cost of the dco on its own at 2.0 GHz (schematic)
*
* The dco with its 8 buffers, fed with the tuning currents of band 1, code 146 at tt, where the
* tuning bench puts 2.0 GHz (itune 0.3365 mA, ineg 0.3266 mA: dco_dac's split of its 0.663 mA
* by unit counts, (1932 + 201 + 146) / 4492 to itune) from bench current sources: this deck
* measures only how long ngspice takes per ns of the DCO alone (tran at most 10 ps a step, 50 a
* cycle at 2 GHz); the tuning deck measures frequencies through the real DAC.
* Loads as in the tuning deck: 20 fF on each clkN, 25 fF on divp and divn (divider estimate).
*
Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}
Ven en 0 {vdd}
Iit vcc itune 0.3365m
Iin vcc ineg 0.3266m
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
.ic v(xdco.p1)={vcc-0.23} v(xdco.n1)={vcc-0.19}
.options method=trap
.control
set num_threads=1
tran 10p 20n 0 10p
rusage totiter traniter tranpoints trantime
meas tran ta when v(divp)=v(divn) rise=1 td=5n
meas tran tb when v(divp)=v(divn) rise=21 td=5n
let f_ghz = 20/(tb - ta)/1e9
let pinst = -(i(vvcc)*v(vcc) + i(vvdd)*v(vdd))
meas tran pavg avg pinst from=5n to=20n
let p_mw = pavg*1000
echo dco alone: f_ghz $&f_ghz power_mw $&p_mw (bench tuning currents included)
.endc
.end
