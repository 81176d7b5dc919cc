* jetrelock behavioural loop model: the loop around the logic (included by model/run_model.tcl,
* which sets the .param values, the scenario's sources (standby, temperature change, reference
* phase modulation), loads the phase-domain DCO and includes the logic).
* Ideal stand-ins, by design of the model: the phase-domain DCO and divider (Verilog-A,
* dco_phase.va), a quantising TDC and a bang-bang detector, the DAC's settling as one pole.
*
* Phase convention: dtps = t(fb) - t(ref) in ps at the detector, for the fb edge nearest the
* present reference edge (folded at half a reference period, as the detector folds);
* perr = (dtps - centre) / step in TDC steps. x (ns, from the DCO model) is the feedback edges'
* offset from the reference grid; pm (ns, the scenario's source) delays the reference edges.

* ---- reference and reset ----
Vref ref 0 PULSE(0 {vdd} {tref0 - tedge/2} {tedge} {tedge} {tref/2 - tedge} {tref})
Vrst rstn 0 PWL(0 0 {trst} 0 {trst + tedge} {vdd})

* ---- DCO: codes from the logic's outputs, DAC settling, phase-domain DCO and divider ----
Bcode codei 0 V = (16*(v(t0)+v(t1)+v(t2)+v(t3)+v(t4)+v(t5)+v(t6)+v(t7)+v(t8)+v(t9)
+ +v(t10)+v(t11)+v(t12)+v(t13)+v(t14)) + v(l0) + 2*v(l1) + 4*v(l2) + 8*v(l3)) / {vdd}
Rdac codei code 1k
Cdac code 0 {tdac / 1k}
Bband bandi 0 V = (v(b0) + 2*v(b1) + 4*v(b2)) / {vdd}
Rband bandi band 1k
Cband band 0 {tdac / 1k}
* the reference's phase, 0 .. 1 from its last edge (where the dividers' restart puts x)
Brph rph 0 V = (time - {tref0}) / {tref} - floor((time - {tref0}) / {tref})
Ndco code band en_div dtemp rph x dco_mod
.model dco_mod jetrelock_dco_phase fb0={fb0} fb1={fb1} fb2={fb2} fb3={fb3} fb4={fb4}
+ fb5={fb5} fb6={fb6} fb7={fb7} kb0={kb0} kb1={kb1} kb2={kb2} kb3={kb3} kb4={kb4} kb5={kb5}
+ kb6={kb6} kb7={kb7} tc={tc} fnom={ftarget} xw={xw_ns} twake={twake} tref={tref}
+ vth={vdd/2} tstart={tstart}

* ---- the divider's output: rising edges where (t - x) / tref is an integer, from the first
* reference edge after en_div rose (the counter restarts with en_div: its first edge comes a
* reference period after it) ----
a_endiv [en_div] [den] m_th
a_refd [ref] [dref] m_th
.model m_th adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
a_gate den dref null null dgate null m_gate
.model m_gate d_dff (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
a_gatea [dgate] [gate] m_gatea
.model m_gatea dac_bridge (out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+ t_rise={tedge} t_fall={tedge})
Bfb fb 0 V = {vdd/2} * (1 + tanh(20 * sin(2*pi*((time - {tref0})/{tref} - v(x)*1e-9/{tref}))))
+ * v(gate) * (v(en_div) > {vdd/2} ? 1 : 0)

* ---- quantising TDC and bang-bang detector, sampled at the reference edge ----
Bdt dtps 0 V = 1e3 * ((v(x) - v(pm)) - {tref_ns} * floor((v(x) - v(pm)) / {tref_ns} + 0.5))
Bperr perr 0 V = (v(dtps) - {centre_ps}) / {step_ps}
Bc0 cq0 0 V = v(dtps) - ({centre_ps} - 3*{step_ps})
Bc1 cq1 0 V = v(dtps) - ({centre_ps} - 2*{step_ps})
Bc2 cq2 0 V = v(dtps) - ({centre_ps} - 1*{step_ps})
Bc3 cq3 0 V = v(dtps) - {centre_ps}
Bc4 cq4 0 V = v(dtps) - ({centre_ps} + 1*{step_ps})
Bc5 cq5 0 V = v(dtps) - ({centre_ps} + 2*{step_ps})
Bc6 cq6 0 V = v(dtps) - ({centre_ps} + 3*{step_ps})
Bcb cbb 0 V = v(dtps) - {bboff_ps}
a_cmp [cq0 cq1 cq2 cq3 cq4 cq5 cq6 cbb] [dq0 dq1 dq2 dq3 dq4 dq5 dq6 dbb] m_cmp
.model m_cmp adc_bridge (in_low=-1e-6 in_high=1e-6 rise_delay=1e-12 fall_delay=1e-12)
a_f0 dq0 dref null null sq0 null m_ff
a_f1 dq1 dref null null sq1 null m_ff
a_f2 dq2 dref null null sq2 null m_ff
a_f3 dq3 dref null null sq3 null m_ff
a_f4 dq4 dref null null sq4 null m_ff
a_f5 dq5 dref null null sq5 null m_ff
a_f6 dq6 dref null null sq6 null m_ff
a_fb dbb dref null null sup sdn m_ff
.model m_ff d_dff (clk_delay={tdet} set_delay={tdet} reset_delay={tdet} ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
a_det [sq0 sq1 sq2 sq3 sq4 sq5 sq6 sup sdn] [q0 q1 q2 q3 q4 q5 q6 up dn] m_det
.model m_det dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise={tedge} t_fall={tedge})
