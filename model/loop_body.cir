* jetrelock behavioural loop model: the loop around the logic (included by model/run_model.tcl,
* which sets the .param values, loads the phase-domain DCO and includes the logic).
* Ideal stand-ins, by design of the model: a phase-domain DCO (Verilog-A, dco_phase.va),
* an ideal divide by N made from the DCO phase, a quantising TDC and a bang-bang detector.
*
* Phase convention: dtps = t(fb) - t(ref) in ps at the detector, for the fb edge that
* belongs to the present reference edge; perr = (dtps - centre) / step in TDC steps.
* The DCO phase phi (cycles, relative to ftarget) moves the feedback edge by -phi / ftarget.

* ---- reference and reset ----
Vref ref 0 PULSE(0 {vdd} {tref0 - tedge/2} {tedge} {tedge} {tref/2 - tedge} {tref})
Vrst rstn 0 PWL(0 0 {trst} 0 {trst + tedge} {vdd})

* ---- DCO: codes from the logic's outputs, DAC settling, phase integrator ----
* The phase integrates from the first compared edge (tstart = tref0): that edge sees the phase
* error dt0 - centre exactly, with the DCO at the preset codes (the logic is held in reset until
* trst, 2 ns before it, as in the transistor loop).
Bcode codei 0 V = (16*(v(t0)+v(t1)+v(t2)+v(t3)+v(t4)+v(t5)+v(t6)+v(t7)+v(t8)+v(t9)
+ +v(t10)+v(t11)+v(t12)+v(t13)+v(t14)) + v(l0) + 2*v(l1) + 4*v(l2) + 8*v(l3)) / {vdd}
Rdac codei code 1k
Cdac code 0 {tdac / 1k}
Bband band 0 V = (v(b0) + 2*v(b1) + 4*v(b2)) / {vdd}
Ndco code band phi dco_mod
.model dco_mod jetrelock_dco_phase f0={f0} fnom={ftarget} kdco={kdco} kband={kband}
+ code0={code0} band0={band0} gleak=1e-15 tstart={tref0}

* ---- ideal divide by N: a comparator on the sine of the phase over N ----
Bfb fb 0 V = {vdd/2} * (1 + tanh(20 * sin(2*pi*({ftarget}*(time - {tref0} - {dt0}) + v(phi)) / {ndiv})))

* ---- quantising TDC and bang-bang detector, sampled at the reference edge ----
Bdt dtps 0 V = ({dt0} - v(phi) / {ftarget}) * 1e12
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
a_refd [ref] [dref] m_refd
.model m_refd adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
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
