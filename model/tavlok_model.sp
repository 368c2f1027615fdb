* tavlok behavioural loop around the control logic
* fit.sp holds the corner's block figures as .param and .func lines, written by benches/pll.py
.include fit.sp
.options method=trap reltol=1e-4

* reference
Vflat flat 0 0
Nref flat ref tavlok_ref
.model tavlok_ref tavlok_vco f0={fref} kv=0 ndiv=1 vhigh=1 rise=20p phase0={ref_phase}
Asample [ref fb] [ref_d fb_d] sampler
.model sampler adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* control logic with the tile's requests
Actrl [ref_d fb_d up_wide dn_wide comp_out]
+ [band3 band2 band1 band0 p2 p1 p0 hold_d park div_rst_d vsel4 vsel3 vsel2 vsel1 vsel0 bias_en lock lock_lost
+ cal_busy cal_fail bad_request comp_clk clk_en code_edge n_req supply_move drift_move done valid4 valid3 valid2 valid1 valid0
+ sleep asleep drift_flip]
+ ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["ctrl.vvp"]
Alines [band3 band2 band1 band0 p2 p1 p0 hold_d div_rst_d vsel4 vsel3 vsel2 vsel1 vsel0 comp_clk asleep]
+ [b3 b2 b1 b0 pcode2 pcode1 pcode0 hold div_rst_n s4 s3 s2 s1 s0 sample off] lines
.model lines dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
Afit [supply_move drift_move] [supply_moved drift_moved] fit_ramp
.model fit_ramp dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={ramp} t_fall={ramp})
Aflip [drift_flip] [drift_flipped] flip_ramp
.model flip_ramp dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={flip_ramp} t_fall={flip_ramp})

* phase-frequency detector
Ahigh one tie_high
.model tie_high d_pullup(load=0)
Aup one ref_d null reset up_d up_b flop
Adn one fb_d null reset dn_d dn_b flop
.model flop d_dff(clk_delay={gate_delay} set_delay={gate_delay} reset_delay={gate_delay}
+ rise_delay={gate_delay} fall_delay={gate_delay} ic=0)
Aboth [up_d dn_d] both both_set
.model both_set d_and(rise_delay={reset_delay} fall_delay={gate_delay})
Areset [both park] reset reset_or
.model reset_or d_or(rise_delay={gate_delay} fall_delay={gate_delay})

* wide flags: each pulse delayed past the reset width plus 100 ps, sampled as it ends
Aupl up_d up_late wide_delay
Adnl dn_d dn_late wide_delay
.model wide_delay d_buffer(rise_delay={wide_delay} fall_delay={wide_delay})
Aupn up_d up_end pulse_end
Adnn dn_d dn_end pulse_end
.model pulse_end d_inverter(rise_delay={gate_delay} fall_delay={gate_delay})
Aupw up_late up_end null null up_wide up_wide_b flop
Adnw dn_late dn_end null null dn_wide dn_wide_b flop

* pump: measured UP and DN currents, and the rest of the net charge while both are on, none asleep
Aswitch [up_d dn_d] [up dn] switches
.model switches dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
Bpump 0 out i = (1 - v(off))*(v(up)*icp_up(v(out)) - v(dn)*icp_dn(v(out))
+ + v(up)*v(dn)*offset_charge(v(out))/reset_width)

* filter and the hold path to the vpre tap
* each tap is a fixed fraction of the supply, which the moved run shifts. Asleep, hold is open and
* no leakage is modelled, so Vctrl keeps its level on C1 and C2
R1 out c1 {r_filter}
C1 c1 0 {c1_filter}
C2 out 0 {c2_filter}
Bsupply supply 0 v = vdd_start + (vdd_end - vdd_start)*v(supply_moved)
Btap tap 0 v = v(s0) + 2*v(s1) + 4*v(s2) + 8*v(s3) + 16*v(s4)
Bvpre vpre 0 v = v(supply)*(0.2525 + 0.0065*v(tap))/0.7
Bhold_out out vpre i = v(hold)*(v(out) - v(vpre))/{r_hold_out}
Bhold_c1 c1 vpre i = v(hold)*(v(c1) - v(vpre))/{r_hold_c1}
.ic v(out)=0.35 v(c1)=0.35

* comparator of vctrl against vpre, ideal, decided on each rising edge of comp_clk
Bdiff diff 0 v = v(out) - v(vpre)
Asign [diff] [above] sign
.model sign adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
Acomp above comp_clk null null comp_out comp_out_b flop

* kickback: kick_charge enters vctrl at each decision, spread over the 10 ps edge of sample. Its
* value is the comparator bench's kick_charge_fc at its worst corner (0.0373 fC at ff_cold for the
* comparator of commit 15ddfb7), set in benches/pll.py and written to fit.sp
Bkick 0 out i = kick_charge*max(ddt(v(sample)), 0)

* ring and dividers as one phase integrator, the dividers held in reset while asleep
Bcode code 0 v = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3)
Bln lnf 0 v = ln_f0(v(code)) + v(fit)*ln_shift(v(code)) + v(drift)*drift_shift(v(code))
Bkv kv 0 v = kv_band(v(code))
Bkv2 kv2 0 v = kv2_band(v(code))
Bn ndiv 0 v = 2*(4 + v(pcode0) + 2*v(pcode1) + 4*v(pcode2))
Bfit fit 0 v = fit_start*(1 - v(supply_moved))
Bdrift drift 0 v = abs(v(drift_moved) - v(drift_flipped))
Nosc out lnf kv kv2 ndiv div_rst_n fb tavlok_osc

* the ring's frequency in GHz, by the same law, for the per-cycle frequency of a step, zero asleep
Bfreq freq 0 v = (1 - v(off))*exp(min(max(v(lnf) + v(kv)*(v(out) - 0.35) + v(kv2)*(v(out) - 0.35)^2, 15), 25))/1e9
.model tavlok_osc tavlok_divphase fref={fref} ref_phase={ref_phase} latency=100p vth=0.5 vhigh=1 rise=20p
