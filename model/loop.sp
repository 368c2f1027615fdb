* tavlok behavioural loop, reference phase step at N = 16
.param vdd=0.7 f0=4g v0=0.35 kv=1.4 kv2=0 n=16 fref=250meg
.param icp=50u mismatch=0 offset_charge=0 rz=4k c1=20p c2=1p res_scale=1 cap_scale=1
.param phase_step=100p reset_delay=50p gate_delay=1p
.param ref_phase=0.6 jump_cycles=5 settle_time=1u vstart=0
.param lnf={ln(n*fref/f0)}
.param vlock={v0 + 2*lnf/(kv + sqrt(kv*kv + 4*kv2*lnf))}
* a vstart above zero starts Vctrl there in place of at the lock voltage
.param vinit={vstart > 0 ? vstart : vlock}
.param overlap={reset_delay + gate_delay}
.param tjump={(jump_cycles + 0.75 + phase_step*fref/2 - ref_phase)/fref}

* read back by run_loop.py
.csparam tjump={tjump}
.csparam tref={1/fref}
.csparam phase_step={phase_step}
.csparam vdd={vdd}
.options method=trap reltol=1e-4

* reference
* the reference is the oscillator model too, so its crossings land on time points as the ring's do
* and the adc_bridge adds no step jitter. both copies sit low at tjump, so the switch is clean.
Vflat flat 0 0
N_early flat ref_early tavlok_ref_early
N_late flat ref_late tavlok_ref_late
.model tavlok_ref_early tavlok_vco f0={fref} kv=0 ndiv=1 vhigh={vdd} rise=20p phase0={ref_phase}
.model tavlok_ref_late tavlok_vco f0={fref} kv=0 ndiv=1 vhigh={vdd} rise=20p phase0={ref_phase - phase_step*fref}
Bref ref 0 v = time < {tjump} ? v(ref_early) : v(ref_late)

* oscillator and divider
N_vco out ring tavlok_vco_model
.model tavlok_vco_model tavlok_vco f0={f0} v0={v0} kv={kv} kv2={kv2} ndiv=1 vhigh={vdd} rise=17p
+ phase0={n*ref_phase - floor(n*ref_phase)}
Asample [ref ring] [ref_d ring_d] sampler
.model sampler adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={gate_delay} fall_delay={gate_delay})

* i_count picks the ring edge that meets the first reference edge
Adivide ring_d fb_d divider
.model divider d_fdiv(div_factor={n} high_cycles={n/2} i_count={1 + floor(n*ref_phase)}
+ rise_delay={gate_delay} fall_delay={gate_delay})
Amatch ref_d ref_q match
.model match d_buffer(rise_delay={gate_delay} fall_delay={gate_delay})

* phase-frequency detector
Ahigh one tie_high
.model tie_high d_pullup(load=0)
Aup one ref_q null reset up_d up_b dff
Adn one fb_d null reset dn_d dn_b dff
.model dff d_dff(clk_delay={gate_delay} set_delay={gate_delay} reset_delay={gate_delay}
+ rise_delay={gate_delay} fall_delay={gate_delay} ic=0)
Areset [up_d dn_d] reset reset_gate
.model reset_gate d_and(rise_delay={reset_delay} fall_delay={gate_delay})

* pump
* mismatch is (UP - DN) / icp, and offset_charge is the rest of the net charge while both are on
Aswitch [up_d dn_d] [up dn] pump_switch
.model pump_switch dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
Gup 0 out up 0 {icp*(1 + mismatch/2)}
Gdn out 0 dn 0 {icp*(1 - mismatch/2)}
Boffset 0 out i = v(up)*v(dn)*{offset_charge/overlap}

* filter
Rz out c1 {rz*res_scale}
C1 c1 0 {c1*cap_scale}
C2 out 0 {c2*cap_scale}
.ic v(out)={vinit} v(c1)={vinit}

* edges as the detector sees them
Aprobe [ref_q fb_d] [ref_seen fb_seen] probe
.model probe dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2p t_fall=2p)

.tran 50p {tjump + settle_time}

.control
run
wrdata loop_wave.txt v(ref_seen) v(fb_seen) v(out)
print tjump tref phase_step vdd
.endc

.end
