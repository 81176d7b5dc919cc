* jetrelock behavioural loop model: the loop around the logic (included by model/run_model.tcl,
* which sets the .param values, the scenario's sources (standby, temperature change, reference
* phase modulation), loads the phase-domain DCO and includes the logic).
* Ideal stand-ins, by design of the model: the phase-domain DCO and divider (Verilog-A,
* dco_phase.va), a quantising TDC that decides after the later of the two edges, the
* bang-bang detector as its circuit's two flops, delayed reset and clear (the order of its
* edges from the flops, its sign near balance from dtps and its measured offset), the DAC's
* settling as a delay and one pole.
*
* Phase convention: dtps = t(fb) - t(ref) in ps at the detector, for the fb edge nearest the
* present reference edge (folded at half a reference period, as the TDC folds);
* perr = (dtps - centre) / step in TDC steps. x (ns, from the DCO model) is the feedback edges'
* offset from the reference grid; pm (ns, the scenario's source) delays the reference edges.

* ---- reference and reset ----
Vref ref 0 PULSE(0 {vdd} {tref0 - tedge/2} {tedge} {tedge} {tref/2 - tedge} {tref})
Vrst rstn 0 PWL(0 0 {trst} 0 {trst + tedge} {vdd})

* ---- DCO: codes from the logic's outputs, the DAC's delay and settling, phase-domain DCO ----
* Each code line (at its kit buffer's input, where the logic's output delay tco ends) is
* delayed by tdac_delay (measured from the buffer's input to the DCO's first move), then the
* code goes through one pole of time constant tdac.
a_cdly [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 l0 l1 l2 l3 b0 b1 b2]
+ [dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dl0 dl1 dl2 dl3 db0 db1 db2]
+ m_cdly
.model m_cdly adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay={tdac_delay}
+ fall_delay={tdac_delay})
a_cana [dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dl0 dl1 dl2 dl3 db0 db1 db2]
+ [ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 cl0 cl1 cl2 cl3 cb0 cb1 cb2]
+ m_cana
.model m_cana dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise={tedge} t_fall={tedge})
Bcode codei 0 V = (16*(v(ct0)+v(ct1)+v(ct2)+v(ct3)+v(ct4)+v(ct5)+v(ct6)+v(ct7)+v(ct8)+v(ct9)
+ +v(ct10)+v(ct11)+v(ct12)+v(ct13)+v(ct14)) + v(cl0) + 2*v(cl1) + 4*v(cl2) + 8*v(cl3)) / {vdd}
Rdac codei code 1k
Cdac code 0 {tdac / 1k}
Bband bandi 0 V = (v(cb0) + 2*v(cb1) + 4*v(cb2)) / {vdd}
Rband bandi band 1k
Cband band 0 {tdac / 1k}
* the reference's phase, 0 .. 1 from its last edge (where the dividers' restart puts x)
Brph rph 0 V = (time - {tref0}) / {tref} - floor((time - {tref0}) / {tref})
Ndco code band en_div dtemp rph x dco_mod
.model dco_mod jetrelock_dco_phase fb0={fb0} fb1={fb1} fb2={fb2} fb3={fb3} fb4={fb4}
+ fb5={fb5} fb6={fb6} fb7={fb7} kb0={kb0} kb1={kb1} kb2={kb2} kb3={kb3} kb4={kb4} kb5={kb5}
+ kb6={kb6} kb7={kb7} tc={tc} fnom={ftarget} xw={xw_ns} twake={twake} tref={tref}
+ vth={vdd/2} tstart={tstart}

* ---- the divider's output: rising edges where (t - x) / tref is an integer (fbr, the
* divider's waveform as x places it). After a restart (twake > 0: every scenario but step, and
* step with a standby in it, the loop bench's wake run) fb
* passes from the first moment after en_div rose at which fbr is low: the counter restarts
* with en_div, its first edge is the next rising edge of fbr, twake after en_div (x is held
* there while en_div is low), so the first fb edge comes where the dividers' restart puts it (a
* gate opened at the next reference edge instead put an early first edge on that reference
* edge). The step scenario (twake = 0: the dividers run from the start, x held at xw until
* tstart) keeps the gate of the first reference edge after en_div rose, as before the restart
* gate was made; its first edge is the same either way (xw is a few TDC steps), and with the
* restart gate its run moved by a cycle from an unrelated change in the deck (the saved
* vectors), so the step run is kept as it was ----
a_endiv [en_div] [den] m_th
.model m_th adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model m_gate d_dff (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model m_inv d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.if (twake > 0)
a_refd [ref fbr] [dref dfbr] m_th
a_fbrn dfbr dfbrn m_inv
a_endn den dnen m_inv
a_gset [den dfbrn] dgset m_and
a_gate one dgset null dnen dgate null m_gate
.else
a_refd [ref] [dref] m_th
a_gate den dref null null dgate null m_gate
.endif
a_gatea [dgate] [gate] m_gatea
.model m_gatea dac_bridge (out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+ t_rise={tedge} t_fall={tedge})
Bfbr fbr 0 V = {vdd/2} * (1 + tanh(20 * sin(2*pi*((time - {tref0})/{tref} - v(x)*1e-9/{tref}))))
Bfb fb 0 V = v(fbr) * v(gate) * (v(en_div) > {vdd/2} ? 1 : 0)

* ---- quantising TDC and bang-bang detector, deciding after the later edge ----
* The TDC decides once both edges are in: a flop on each edge (set by its edge, cleared 10 ps
* after both are set) makes `later`, which rises with the later of the reference and the
* feedback edge. At that edge each comparator's level is taken (dtps then: the edge offset
* t(fb) - t(ref), folded at half a reference period, as the TDC's sampling flops fold it), and
* it reaches the TDC's outputs tres_tdc later: its latest settling after the later input edge,
* measured at the corner. Until then the outputs hold the previous decision (the TDC's SR
* latches). So a feedback edge that comes so late that its decision settles after the logic
* samples (the reference's falling edge) leaves the logic the previous decision, as on
* silicon; while the dividers are stopped no decision is made.
* The BB-PFD is modelled as the circuit is (circuits/bbpfd.spice), below: two flops and their
* delayed reset, cleared while en_div is low, so that its pairing of edges is the circuit's.
* The TDC's thresholds are its seven measured transitions tq1 .. tq7 (ps), the BB-PFD's its
* measured decision offset bboff.
Bdt dtps 0 V = 1e3 * ((v(x) - v(pm)) - {tref_ns} * floor((v(x) - v(pm)) / {tref_ns} + 0.5))
Bperr perr 0 V = (v(dtps) - {centre_ps}) / {step_ps}
Bc0 cq0 0 V = v(dtps) - {tq1_ps}
Bc1 cq1 0 V = v(dtps) - {tq2_ps}
Bc2 cq2 0 V = v(dtps) - {tq3_ps}
Bc3 cq3 0 V = v(dtps) - {tq4_ps}
Bc4 cq4 0 V = v(dtps) - {tq5_ps}
Bc5 cq5 0 V = v(dtps) - {tq6_ps}
Bc6 cq6 0 V = v(dtps) - {tq7_ps}
Bcb cbb 0 V = v(dtps) - {bboff_ps}
a_cmp [cq0 cq1 cq2 cq3 cq4 cq5 cq6 cbb] [dq0 dq1 dq2 dq3 dq4 dq5 dq6 dbb] m_cmp
.model m_cmp adc_bridge (in_low=-1e-6 in_high=1e-6 rise_delay=1e-12 fall_delay=1e-12)
* the later edge; the reference edge as the detectors see it, delayed by pm (the logic's own
* clock, ref, is not)
Brefp refp 0 V = {vdd/2} * (1 + tanh(20 * sin(2*pi*((time - {tref0})/{tref} - v(pm)*1e-9/{tref}))))
Vone onea 0 {vdd}
a_fbd [fb refp onea] [dfb drefp one] m_th
a_eref one drefp null drst eref null m_edge
a_efb one dfb null drst efb null m_edge
.model m_edge d_dff (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
a_later [eref efb] later m_and
.model m_and d_and (rise_delay=1e-12 fall_delay=1e-12)
.model m_or d_or (rise_delay=1e-12 fall_delay=1e-12)
a_rst later drst m_rst
.model m_rst d_buffer (rise_delay=10e-12 fall_delay=1e-12)
* the decisions
a_f0 dq0 later null null sq0 null m_ftdc
a_f1 dq1 later null null sq1 null m_ftdc
a_f2 dq2 later null null sq2 null m_ftdc
a_f3 dq3 later null null sq3 null m_ftdc
a_f4 dq4 later null null sq4 null m_ftdc
a_f5 dq5 later null null sq5 null m_ftdc
a_f6 dq6 later null null sq6 null m_ftdc
.model m_ftdc d_dff (clk_delay={tres_tdc} set_delay={tres_tdc} reset_delay={tres_tdc} ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
* The BB-PFD: a flop on the reference edge (bbr) and one on the feedback edge (bbf), each set
* by its rising edge and ignoring edges while its reset is on (as the circuit's flops, which
* arm again only once their clock is low after a reset); both set (bbl) starts the reset
* trst_bb later, which lasts twrst_bb (the circuit's delayed reset, both measured at the
* corner); en_div low holds the reset on (the circuit's clear: its reset gate takes en_div as
* a third input), and its rise ends it twrst_bb later. bb_clear = 0 leaves the clear out (the
* detector as it was drawn before it had one: its stale reference edge then shows).
* The decision is the order in which the two flops were set: ref first, up; fb first, dn.
* Where the two came more than bbwin apart the model takes that order from the flops
* (rf: bbr was already set bbwin before bbf; ff: the other way); within bbwin, where the two
* edges are a pair whose offset is dtps, the sign of dtps - bboff (the circuit's arbiter with
* its measured offset; bbwin, 200 ps, lies well above the edges' timing error in the model,
* the largest time step, and far below the nanoseconds of a wrong pairing). The decision
* reaches up and dn tres_bb after the later edge; the outputs hold it until the next (the
* circuit's catch latch).
Bbben bben 0 V = ({bb_clear} > 0.5) ? v(en_div) : {vdd}
a_bben [bben] [dbben] m_th
a_bbr one drefp null dbrst bbr null m_edge
a_bbf one dfb null dbrst bbf null m_edge
a_bbl [bbr bbf] bbl m_and
a_bbn dbben dbbdis m_inv
a_bbq [bbl dbbdis] bbq m_or
a_bbrst bbq dbrst m_bbrst
.model m_bbrst d_buffer (rise_delay={trst_bb} fall_delay={twrst_bb})
a_bbrw bbr bbrw m_bbwin
a_bbfw bbf bbfw m_bbwin
.model m_bbwin d_buffer (rise_delay={bbwin} fall_delay=1e-12)
a_rf bbrw bbf null null rf null m_edge
a_ff bbfw bbr null null ff null m_edge
a_ffn ff ffn m_inv
a_bbfine [ffn dbb] bbfine m_and
a_bbup [rf bbfine] bbup m_or
a_bbld bbl bbld m_bbld
.model m_bbld d_buffer (rise_delay=3e-12 fall_delay=1e-12)
a_fb bbup bbld null null sup sdn m_fbb
.model m_fbb d_dff (clk_delay={tres_bb - 3e-12} set_delay={tres_bb} reset_delay={tres_bb} ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
a_det [sq0 sq1 sq2 sq3 sq4 sq5 sq6 sup sdn] [q0 q1 q2 q3 q4 q5 q6 up dn] m_det
.model m_det dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise={tedge} t_fall={tedge})
