tuning: DCO band and fine-code frequencies through dco_dac (the dco extracted)
*
* What it measures
*   The ring's frequency at chosen (band, fine code) points, from the differential zero crossings
*   of the DCO's CML output divp - divn after start-up. For each point the deck writes
*   tune_b<band>_c<code>.dat (wrdata: time, vd = v(divp) - v(divn)) in its run folder; the post
*   step `python3 -m measure.tuning` reads them and prints fmin_ghz (band 0, code 0), fmax_ghz
*   (band 7, code 255), band_overlap_pct (least overlap of adjacent bands as a share of the
*   narrower band's fine range) and kdco_mhz (MHz per LSB at 2.0 GHz, from the local slope of the
*   band that best centres 2.0 GHz) and push_mhz_per_v (supply pushing at 2.0 GHz: the fine
*   code of that band nearest 2.0 GHz run at vcc - 25 mV and vcc + 25 mV within the
*   specification's 2.375 to 2.625 V, every vcc block with it: bandgap, dco_dac, dco and
*   divider; tune_push_lo.dat and tune_push_hi.dat, holding vd and vs = v(vcc)). A first form
*   at vcc - 50 mV put the slow corner at 2.325 V, where the bandgap's operating point failed.
*
* Set-up
*   dco_dac's reference is the bandgap block's ib_dac (about 150 uA); ib_div feeds the divider's
*   reference diode and two replicas of it that stand for the second divider and the level
*   shifter on the same line.
*   Drivers: the loop's. Every digital input of dco_dac and dco's en is driven by one kit
*   sg13g2_inv_1 on vdd, the logic's output stage as the PLL's top netlist wires it (the kit
*   buffer's output stage), fed with the complement of the code. Each line's bench source
*   (V<line>, net <line>_i) follows the code parameters (band, code, en) at the code's own
*   level, and an ideal inversion (E<line>: v(<line>_n) = v(vdd) - v(<line>_i)) gives that
*   inverter's input, so the path from a source's edge to the DAC is the loop's path from the
*   logic's output: one inverter (the model bench's DAC delay, read from a code source's edge
*   in a deck derived from this one, counts the loop's driver). The drivers keep the instance
*   names Xbuf_<line> (the noise budget's device grouping counts xbuf_* with the bias).
*   dco load: each clkN 20 fF (estimate of the next stage); divp/divn drive the first cml_div2,
*   whose outputs carry 20 fF each (estimate of the second divider's clock pair and wire).
*   Start-up: each point's operating point is the disabled state (en low: ring and divider
*   tails off, every collector at vcc, the DAC and both mirror diodes biased as when running);
*   en rises at 0.1 ns and the dco's own start-up imbalance (XMku) starts the ring. That
*   operating point converges at every point and corner (dynamic gmin stepping at most), where a
*   start from the balanced running ring with an .ic imbalance lost it at two fast-corner points
*   (see the design-failure note on the tuning deck's operating point). Each point is written and
*   measured from 5 ns (tran's start time): after en rises the frequency is within 0.2 % of its
*   final value by 1.2 to 3.1 ns at every point but band 7 code 255, where the cross-coupled
*   tails' turn-on pulls the weakly biased ineg mirror (14 uA) down by about 30 mV and it takes
*   4.3 to 5.5 ns over the corners (runs of this deck at tt, slow and fast writing from 0 ns;
*   see the design-failure note on the top codes after enable), and the extracted ring's
*   self-heating still moves it by 100 to 500 ppm between 4 and 5 ns (runs of 2026-12-20), so the
*   start stays at 5 ns.
*   Stop: the post step needs 4 rising crossings after 5 ns (3 whole periods). The first point
*   of the run, and the kdco and pushing points, stop at 9 ns; every other point stops 4.5
*   periods of a frequency that it can't be below after 5 ns (the first code of a band: the
*   first code of the band before; a later code: the first code of its own band; the
*   frequency rises with band and code), so the 4th crossing always falls inside. Against a
*   stop at 9 ns this moved the end points by -202 to +371 ppm (tt, slow, fast), inside the
*   spread of the frequency read over 2 ns of the 5 to 9 ns record (up to 349 / 164 / 608 ppm at
*   tt / slow / fast: the ring's period moves from cycle to cycle on the 10 ps step grid),
*   fmax by +149 / +69 / +371 ppm and band_overlap_pct by -0.05 / -0.03 / -0.08 (records of the
*   deck before written from 0 ns, cut; see the bench note on the tuning and dividers run time).
*   Solver: KLU (`option klu`, set once before the first analysis) for every point at tt and
*   fast; Sparse at the slow corner (vcc 2.375 V), where KLU's operating point fails or crawls
*   (2026-12-20: gmin and source stepping ended in NaN, "trouble with xbg.xq3"; 2026-12-21, this
*   deck's drivers: dynamic gmin stepping fails, true gmin stepping converges in about 7 s an
*   operating point, with singular-matrix warnings at xdco.g2; Sparse converges by dynamic gmin
*   stepping; hand runs). KLU moved the points by 3 ppm at most at tt and 103 ppm at most at
*   fast (each against Sparse over the same record), inside the spread named above, and points
*   of equal length ran in 16 to 18 s at tt where Sparse took about 25 s. The corner's vcc,
*   which picks the solver and sets the pushing points' supplies, and vdd, the code sources'
*   high level, are read from their sources before the first analysis (`@vvcc[dc]`,
*   `@vvdd[dc]`).
*   One netlist for the whole run: no reset. Each point's codes, and the pushing points' vcc,
*   are set by `alter` of the bench sources (V<line>, Vvcc) to the levels that the parameters
*   band, code and vcc give them; a reset a point re-read and re-expanded the netlist and set
*   the circuit up again. Each point's transient still starts from its own operating point, the
*   disabled state (en low at 0 ns) solved for the codes set; `option noopiter` starts it at
*   dynamic gmin stepping, since plain Newton fails at every point (the same operating point to
*   10 digits, 105 to 215 iterations against 206 to 316, tt, hand run of 2026-12-21). Against
*   a reset a point the points moved by 2.8 ppm at most (runs of 2026-12-21; see the bench
*   note on the tuning and dividers run time). divp, divn and vcc are saved (one save list).
*
* Use by other decks (the closed-loop bench's band and code search)
*   Copy this deck and edit the two lines `set bands = ...` and `set codes = ...` in its control
*   block: every listed band is measured at every listed fine code (0 to 255, the 8-bit number
*   16 x thermometer count + LSB code). Then `python3 -m measure.tuning --pick 2.0 DIR` prints
*   `band = B` and `code = C` (the band whose fine range best centres 2.0 GHz and the interpolated
*   fine code, a real number) from the files in DIR; in Python, measure.tuning.pick_code(points,
*   f_ghz) does the same from (band, code, f) triples. A reduced search measures codes 0, 128, 255
*   of one or two bands in about a minute (7.5 to 11 s a point).
*
* Run cost (extracted dco, one thread, 2026-12-21, other simulations on the machine, load
* average 6 to 9): 4.2 to 4.7 min at tt, 5.3 at slow (Sparse), 6.3 at fast, each beside the
* deck before (kit buffers, a reset a point: 4.9, 6.6 and 7.2 min); wall times move by about a
* quarter with the load. A point costs an operating point (0.5 to 0.8 s at tt) and its
* transient at the 10 ps step, over half of it the 5 ns start, whose time is the devices' load,
* mostly the HBTs' (the drivers' MOSFETs cost nothing measurable). The reset a point that the
* deck before made cost 1.2 to 1.5 s at tt and about 3.7 s at slow.
* Codes stepped inside one run read 0.05 to 0.2 % low 3 ns after their steps and the band carry
* far longer, so each point keeps its own start. See the bench note on the tuning and dividers
* run time.
*
.param band=0 code=0 en=1
.param tb2 = {floor(band/4)}
.param tb1 = {floor(band/2) - 2*floor(band/4)}
.param tb0 = {band - 2*floor(band/2)}
.param nt = {floor(code/16)}
.param lc = {code - 16*floor(code/16)}

Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}
* bias: the bandgap block, ib_dac into the DAC's reference, ib_div into the divider's reference
* diode and two replicas of it (npn13G2 Nx=1 with its rppd w=1u l=7.4u, as in cml_div2)
* standing for the second divider and the level shifter that share the line in the chain
XBG vcc 0 ib ibd bgr
XQr2 ibd ibd er2 0 npn13G2 Nx=1 selft=0
XRr2 er2 0 0 rppd w=1u l=7.4u
XQr3 ibd ibd er3 0 npn13G2 Nx=1 selft=0
XRr3 er3 0 0 rppd w=1u l=7.4u
.nodeset v(xbg.x)=0.76 v(xbg.p)=0.75 v(xbg.z)=1.54 v(xbg.q)=1.6 v(xbg.y)=1.52
.nodeset v(xbg.s1)=0.02 v(xbg.s2)=0.01 v(ibd)=0.87 v(ib)=1.75 v(itune)=1.1 v(ineg)=0.8

* code sources (bench stimulus, each at the code's own level), their complements (ideal
* inversions, E<line>: v = v(vdd) - v(<line>_i)) into the kit inverters that drive the DAC and en
Ven en_i 0 pwl(0 0 0.1n 0 0.15n {en*vdd})
Vb0 b0_i 0 {tb0*vdd}
Vb1 b1_i 0 {tb1*vdd}
Vb2 b2_i 0 {tb2*vdd}
Vt0 t0_i 0 {(nt > 0.5) ? vdd : 0}
Vt1 t1_i 0 {(nt > 1.5) ? vdd : 0}
Vt2 t2_i 0 {(nt > 2.5) ? vdd : 0}
Vt3 t3_i 0 {(nt > 3.5) ? vdd : 0}
Vt4 t4_i 0 {(nt > 4.5) ? vdd : 0}
Vt5 t5_i 0 {(nt > 5.5) ? vdd : 0}
Vt6 t6_i 0 {(nt > 6.5) ? vdd : 0}
Vt7 t7_i 0 {(nt > 7.5) ? vdd : 0}
Vt8 t8_i 0 {(nt > 8.5) ? vdd : 0}
Vt9 t9_i 0 {(nt > 9.5) ? vdd : 0}
Vt10 t10_i 0 {(nt > 10.5) ? vdd : 0}
Vt11 t11_i 0 {(nt > 11.5) ? vdd : 0}
Vt12 t12_i 0 {(nt > 12.5) ? vdd : 0}
Vt13 t13_i 0 {(nt > 13.5) ? vdd : 0}
Vt14 t14_i 0 {(nt > 14.5) ? vdd : 0}
Vl0 l0_i 0 {(floor(lc/1) - 2*floor(lc/2))*vdd}
Vl1 l1_i 0 {(floor(lc/2) - 2*floor(lc/4))*vdd}
Vl2 l2_i 0 {(floor(lc/4) - 2*floor(lc/8))*vdd}
Vl3 l3_i 0 {(floor(lc/8) - 2*floor(lc/16))*vdd}
Een en_n 0 vdd en_i 1
Eb0 b0_n 0 vdd b0_i 1
Eb1 b1_n 0 vdd b1_i 1
Eb2 b2_n 0 vdd b2_i 1
Et0 t0_n 0 vdd t0_i 1
Et1 t1_n 0 vdd t1_i 1
Et2 t2_n 0 vdd t2_i 1
Et3 t3_n 0 vdd t3_i 1
Et4 t4_n 0 vdd t4_i 1
Et5 t5_n 0 vdd t5_i 1
Et6 t6_n 0 vdd t6_i 1
Et7 t7_n 0 vdd t7_i 1
Et8 t8_n 0 vdd t8_i 1
Et9 t9_n 0 vdd t9_i 1
Et10 t10_n 0 vdd t10_i 1
Et11 t11_n 0 vdd t11_i 1
Et12 t12_n 0 vdd t12_i 1
Et13 t13_n 0 vdd t13_i 1
Et14 t14_n 0 vdd t14_i 1
El0 l0_n 0 vdd l0_i 1
El1 l1_n 0 vdd l1_i 1
El2 l2_n 0 vdd l2_i 1
El3 l3_n 0 vdd l3_i 1
Xbuf_en en en_n vdd 0 sg13g2_inv_1
Xbuf_b0 b0 b0_n vdd 0 sg13g2_inv_1
Xbuf_b1 b1 b1_n vdd 0 sg13g2_inv_1
Xbuf_b2 b2 b2_n vdd 0 sg13g2_inv_1
Xbuf_t0 t0 t0_n vdd 0 sg13g2_inv_1
Xbuf_t1 t1 t1_n vdd 0 sg13g2_inv_1
Xbuf_t2 t2 t2_n vdd 0 sg13g2_inv_1
Xbuf_t3 t3 t3_n vdd 0 sg13g2_inv_1
Xbuf_t4 t4 t4_n vdd 0 sg13g2_inv_1
Xbuf_t5 t5 t5_n vdd 0 sg13g2_inv_1
Xbuf_t6 t6 t6_n vdd 0 sg13g2_inv_1
Xbuf_t7 t7 t7_n vdd 0 sg13g2_inv_1
Xbuf_t8 t8 t8_n vdd 0 sg13g2_inv_1
Xbuf_t9 t9 t9_n vdd 0 sg13g2_inv_1
Xbuf_t10 t10 t10_n vdd 0 sg13g2_inv_1
Xbuf_t11 t11 t11_n vdd 0 sg13g2_inv_1
Xbuf_t12 t12 t12_n vdd 0 sg13g2_inv_1
Xbuf_t13 t13 t13_n vdd 0 sg13g2_inv_1
Xbuf_t14 t14 t14_n vdd 0 sg13g2_inv_1
Xbuf_l0 l0 l0_n vdd 0 sg13g2_inv_1
Xbuf_l1 l1 l1_n vdd 0 sg13g2_inv_1
Xbuf_l2 l2 l2_n vdd 0 sg13g2_inv_1
Xbuf_l3 l3 l3_n vdd 0 sg13g2_inv_1

Xdac vcc vdd 0 ib b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 l0 l1 l2 l3 itune ineg dco_dac
Xdco vcc vdd 0 itune ineg en clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divp divn dco
* loads: next stages' inputs (estimates, see the header)
Cl0 clk0 0 20f
Cl1 clk1 0 20f
Cl2 clk2 0 20f
Cl3 clk3 0 20f
Cl4 clk4 0 20f
Cl5 clk5 0 20f
Cl6 clk6 0 20f
Cl7 clk7 0 20f
* the DCO's next stage: the first divide-by-2, its outputs loaded by an estimate of the second
* divider's clock pair and wire (20 fF each)
XD1 vcc 0 ibd en divp divn d1p d1n cml_div2
Cld1p d1p 0 20f
Cld1n d1n 0 20f

.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* ---- points: every band in `bands` at every fine code in `codes` (edit these two lines) ----
set bands = ( 0 1 2 3 4 5 6 7 )
set codes = ( 0 255 )
* ---- then two more points 16 codes apart around ftarget in the band that centres it best ----
set ftarget = 2.0e9
set tstop = 9e-9
set tskip = 5e-9
set tmax = 10p
* each point after the first of the run stops 4.5 periods of a frequency it can't be below
* (see the header) after tskip, at most at tstop
set nper = 4.5
set fprev = 0
* the corner's vcc and vdd, from their sources before any analysis; KLU at every point except
* at the slow corner (vcc 2.375 V), where its operating point fails (see the header)
let vnom = @vvcc[dc]
set vnoms = "$&vnom"
let vddv = @vvdd[dc]
set useklu = 0
if vnom gt 2.45
  set useklu = 1
end
* one netlist for the whole run (no reset: see the header): the solver and the operating
* point's start set once, each point's codes and the pushing points' vcc by `alter` of the
* bench sources, at the levels that the band and code parameters give them
option noopiter
if $useklu = 1
  option klu
end
save v(divp) v(divn) v(vcc)
set kband = -1
set kscore = -1
foreach b $bands
  set ci = 0
  foreach c $codes
    let pb = $b
    let pc = $c
    let nt = floor(pc/16)
    let lc = pc - 16*nt
    let x = vddv*(pb - 2*floor(pb/2))
    alter vb0 = $&x
    let x = vddv*(floor(pb/2) - 2*floor(pb/4))
    alter vb1 = $&x
    let x = vddv*(floor(pb/4) - 2*floor(pb/8))
    alter vb2 = $&x
    * (thermometer cell k is on for nt > k; `gt`, since in `let` a `>` reads as a redirection)
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      let x = vddv*(nt gt $k + 0.5)
      alter vt$k = $&x
    end
    let x = vddv*(lc - 2*floor(lc/2))
    alter vl0 = $&x
    let x = vddv*(floor(lc/2) - 2*floor(lc/4))
    alter vl1 = $&x
    let x = vddv*(floor(lc/4) - 2*floor(lc/8))
    alter vl2 = $&x
    let x = vddv*(floor(lc/8) - 2*floor(lc/16))
    alter vl3 = $&x
    if $ci = 0
      let fbnd = $fprev
    else
      let fbnd = $fb0
    end
    let tend = $tstop
    if fbnd > 0
      let tw = $tskip + $nper/fbnd
      if tw < tend
        let tend = tw
      end
    end
    tran $tmax $&tend $tskip $tmax
    let vd = v(divp) - v(divn)
    wrdata tune_b{$b}_c{$c}.dat vd
    meas tran ta when v(divp)=v(divn) rise=1 td=$tskip
    meas tran tb when v(divp)=v(divn) rise=4 td=$tskip
    let fpt = 3/(tb - ta)
    echo point band $b code $c f_hz $&fpt stop_s $&tend
    if $ci = 0
      set flo = "$&fpt"
      set clo = $c
      set fb0 = "$&fpt"
    end
    set fhi = "$&fpt"
    set chi = $c
    set ci = 1
    destroy all
  end
  set fprev = "$fb0"
  let lo = $flo
  let hi = $fhi
  let ft = $ftarget
  if lo <= ft
    if ft <= hi
      let sc = (ft - lo)/(hi - lo)
      if sc > 0.5
        let sc = 1 - sc
      end
      if sc > $kscore
        set kscore = "$&sc"
        set kband = $b
        let ce = $clo + (ft - lo)/(hi - lo)*($chi - $clo)
        let c1 = floor(ce + 0.5) - 8
        if c1 < 0
          let c1 = 0
        end
        if c1 > 239
          let c1 = 239
        end
        let c2 = c1 + 16
        set kc1 = "$&c1"
        set kc2 = "$&c2"
      end
    end
  end
end
if $kband < 0
  echo error: no band holds ftarget, no kdco points
else
  * ---- four more points of that band, each run to tstop: q = 1, 2 the kdco codes; q = 3, 4 the
  * ---- supply pushing, the ftarget code at vcc - 25 mV and vcc + 25 mV, each kept within the
  * ---- specification's 2.375 to 2.625 V (so 2.375 and 2.400 V at the slow corner, 2.600 and
  * ---- 2.625 V at the fast one); vnoms is the corner's vcc, read from its source before the
  * ---- first analysis ----
  let cp = floor(ce + 0.5)
  set kcp = "$&cp"
  * (the control language's `if` compares numbers and vectors, not words, so the points are
  * numbered and the pushing side is named from the number)
  foreach q 1 2 3 4
    set vps = "$vnoms"
    if $q = 1
      set c = $kc1
    end
    if $q = 2
      set c = $kc2
    end
    if $q > 2
      set c = $kcp
      if $q = 3
        let vp = $vnoms - 0.025
        set side = lo
      else
        let vp = $vnoms + 0.025
        set side = hi
      end
      if vp < 2.375
        let vp = 2.375
      end
      if vp > 2.625
        let vp = 2.625
      end
      set vps = "$&vp"
    end
    let pb = $kband
    let pc = $c
    let nt = floor(pc/16)
    let lc = pc - 16*nt
    let x = vddv*(pb - 2*floor(pb/2))
    alter vb0 = $&x
    let x = vddv*(floor(pb/2) - 2*floor(pb/4))
    alter vb1 = $&x
    let x = vddv*(floor(pb/4) - 2*floor(pb/8))
    alter vb2 = $&x
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      let x = vddv*(nt gt $k + 0.5)
      alter vt$k = $&x
    end
    let x = vddv*(lc - 2*floor(lc/2))
    alter vl0 = $&x
    let x = vddv*(floor(lc/2) - 2*floor(lc/4))
    alter vl1 = $&x
    let x = vddv*(floor(lc/4) - 2*floor(lc/8))
    alter vl2 = $&x
    let x = vddv*(floor(lc/8) - 2*floor(lc/16))
    alter vl3 = $&x
    alter vvcc = $vps
    tran $tmax $tstop $tskip $tmax
    let vd = v(divp) - v(divn)
    if $q < 3
      wrdata tune_b{$kband}_c{$c}.dat vd
      echo point band $kband code $c written for kdco
    else
      let vs = v(vcc)
      wrdata tune_push_{$side}.dat vd vs
      echo point band $kband code $c vcc $vps written for the supply pushing
    end
    destroy all
  end
end
.endc
.end
