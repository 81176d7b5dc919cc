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
*   Every digital input of dco_dac and dco's en is driven by a kit sg13g2_buf_1 on vdd, from a
*   bench source that follows the code parameters (band, code, en).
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
*   Solver: KLU (`option klu` after each reset, which returns ngspice to Sparse) for every point
*   at tt and fast; Sparse at the slow corner (vcc 2.375 V), where KLU's operating point failed
*   at every point (gmin and source stepping ended in NaN, "trouble with xbg.xq3"; Sparse
*   converges; run and hand run of 2026-12-20). KLU moved the points by 3 ppm at most at tt and
*   103 ppm at most at fast (each against Sparse over the same record), inside the spread named
*   above, and points of equal length ran in 16 to 18 s at tt where Sparse took about 25 s. The
*   corner's vcc, which picks the solver and sets the pushing points' supplies, is the vcc
*   source's value read before the first analysis (`@vvcc[dc]`).
*   With the fourth DCO (the ring at twice its current) the operating point from the disabled
*   state failed at fast, KLU, at band 2 code 255, the kdco point band 1 code 142 and the upper
*   pushing point (gmin and source stepping failed, "trouble with xbg.xq3", the bandgap's HBT;
*   the bench's run of 2026-12-21): its floating nodes (the disabled tails' emitters, each
*   behind an off switch) leave the matrix nearly singular. `.options rshunt=1e12` (1 TOhm from
*   every node to ground, at most 2.6 pA a node against the microamperes of every branch) holds
*   it: band 2 code 255 then converges by source stepping (hand run of that point, 2026-12-21).
*   It is set at every corner, so the deck is one deck; see the DCO's header for the figures
*   with it. Only divp and divn are saved,
*   and vcc at the pushing points (`save` after each reset, which also drops the save list).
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
* Run cost (extracted dco, one thread, 2026-12-20, other simulations on the machine): 6.0 to
* 7.8 min at tt (the second beside another run), 7.6 at slow (Sparse), 9.5 to 10.8 at fast; the deck
* before: 8.7, 8.7 and 15.2 min. Later runs of the same day (load average 3 to 7): 6.1 / 7.9 /
* 9.1 min, of which the extraction about 1 min at tt; a point costs a reload (1.9 s), an
* operating point (1.5 s) and its transient at the 10 ps step, over half of it the 5 ns start.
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

* code sources (bench stimulus) into kit buffers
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
Xbuf_en en en_i vdd 0 sg13g2_buf_1
Xbuf_b0 b0 b0_i vdd 0 sg13g2_buf_1
Xbuf_b1 b1 b1_i vdd 0 sg13g2_buf_1
Xbuf_b2 b2 b2_i vdd 0 sg13g2_buf_1
Xbuf_t0 t0 t0_i vdd 0 sg13g2_buf_1
Xbuf_t1 t1 t1_i vdd 0 sg13g2_buf_1
Xbuf_t2 t2 t2_i vdd 0 sg13g2_buf_1
Xbuf_t3 t3 t3_i vdd 0 sg13g2_buf_1
Xbuf_t4 t4 t4_i vdd 0 sg13g2_buf_1
Xbuf_t5 t5 t5_i vdd 0 sg13g2_buf_1
Xbuf_t6 t6 t6_i vdd 0 sg13g2_buf_1
Xbuf_t7 t7 t7_i vdd 0 sg13g2_buf_1
Xbuf_t8 t8 t8_i vdd 0 sg13g2_buf_1
Xbuf_t9 t9 t9_i vdd 0 sg13g2_buf_1
Xbuf_t10 t10 t10_i vdd 0 sg13g2_buf_1
Xbuf_t11 t11 t11_i vdd 0 sg13g2_buf_1
Xbuf_t12 t12 t12_i vdd 0 sg13g2_buf_1
Xbuf_t13 t13 t13_i vdd 0 sg13g2_buf_1
Xbuf_t14 t14 t14_i vdd 0 sg13g2_buf_1
Xbuf_l0 l0 l0_i vdd 0 sg13g2_buf_1
Xbuf_l1 l1 l1_i vdd 0 sg13g2_buf_1
Xbuf_l2 l2 l2_i vdd 0 sg13g2_buf_1
Xbuf_l3 l3 l3_i vdd 0 sg13g2_buf_1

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

* rshunt: 1 TOhm from every node to ground (see the header, Solver)
.options method=trap rshunt=1e12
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
* the corner's vcc, from its source before any analysis; KLU at every point except at the slow
* corner (vcc 2.375 V), where its operating point fails at every point (see the header)
let vnom = @vvcc[dc]
set vnoms = "$&vnom"
set useklu = 0
if vnom gt 2.45
  set useklu = 1
end
set kband = -1
set kscore = -1
foreach b $bands
  set ci = 0
  foreach c $codes
    alterparam band = $b
    alterparam code = $c
    reset
    if $useklu = 1
      option klu
    end
    save v(divp) v(divn)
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
  foreach c $kc1 $kc2
    alterparam band = $kband
    alterparam code = $c
    reset
    if $useklu = 1
      option klu
    end
    save v(divp) v(divn)
    tran $tmax $tstop $tskip $tmax
    let vd = v(divp) - v(divn)
    wrdata tune_b{$kband}_c{$c}.dat vd
    echo point band $kband code $c written for kdco
    destroy all
  end
  * ---- supply pushing: the ftarget point of that band at vcc - 25 mV and vcc + 25 mV, each
  * ---- kept within the specification's 2.375 to 2.625 V (so 2.375 and 2.400 V at the slow
  * ---- corner, 2.600 and 2.625 V at the fast one); vnoms is the corner's vcc, read from its
  * ---- source before the first analysis ----
  let cp = floor(ce + 0.5)
  set kcp = "$&cp"
  * (sgn -1 is the low point, +1 the high one: the control language's `if` compares numbers
  * and vectors, not words, so the side is named from the sign)
  foreach sgn -1 1
    let vp = $vnoms + $sgn*0.025
    if vp < 2.375
      let vp = 2.375
    end
    if vp > 2.625
      let vp = 2.625
    end
    if $sgn < 0
      set side = lo
    else
      set side = hi
    end
    set vps = "$&vp"
    alterparam band = $kband
    alterparam code = $kcp
    alterparam vcc = $vps
    reset
    if $useklu = 1
      option klu
    end
    save v(divp) v(divn) v(vcc)
    tran $tmax $tstop $tskip $tmax
    let vd = v(divp) - v(divn)
    let vs = v(vcc)
    wrdata tune_push_{$side}.dat vd vs
    echo point band $kband code $kcp vcc $vps written for the supply pushing
    destroy all
  end
end
.endc
.end
