* tavlok oscillator model at the reference rate, clocking a kit flip-flop
* kit_cells.sp is the kit's DFFASRHQNx1 and INVx1 with their M devices renamed to N for the osdi
* bsim-cmg, as check_vco.py writes it into the run folder
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include kit_cells.sp
.param vdd=0.7 f0=4g v0=0.35 kv=1.4 wire_cap=0.15f
.temp 25
.options method=trap reltol=1e-4

Vdd vdd 0 {vdd}
Vctrl vctrl 0 {v0}

* divided phase out at f0/16, high at t = 0
* the flop's slave latch has no unique dc solution with its clock low, so fb starts high
N_vco vctrl fb tavlok_vco_model
.model tavlok_vco_model tavlok_vco f0={f0} v0={v0} kv={kv} ndiv=16 vhigh={vdd} rise=17p phase0=0.25

* data flips midway between clock edges, so qn toggles on every rising edge
Vdata data_in 0 pulse(0 {vdd} 5n 20p 20p {4n - 20p} 8n)
Xdata 0 vdd data_in data INVx1_ASAP7_75t_R
Xflop 0 vdd fb data vdd vdd qn DFFASRHQNx1_ASAP7_75t_R
Xload 0 vdd qn qn_load INVx1_ASAP7_75t_R
Cw1 fb 0 {wire_cap}
Cw2 data 0 {wire_cap}
Cw3 qn 0 {wire_cap}
Cw4 qn_load 0 {wire_cap}

.tran 10p 24n

.meas tran period_avg trig v(fb) val={vdd/2} rise=1 targ v(fb) val={vdd/2} rise=6
.meas tran period_ns param='period_avg/5*1e9'
.meas tran period_deviation_pct param='(period_avg/5*f0/16 - 1)*100'
.meas tran rise_time trig v(fb) val={0.1*vdd} rise=4 targ v(fb) val={0.9*vdd} rise=4
.meas tran fall_time trig v(fb) val={0.9*vdd} fall=4 targ v(fb) val={0.1*vdd} fall=4
.meas tran clock_to_q trig v(fb) val={vdd/2} rise=4 targ v(qn) val={vdd/2} td=14.9n cross=1
.meas tran toggle trig v(qn) val={vdd/2} rise=1 targ v(qn) val={vdd/2} rise=2
.meas tran rise_ps param='rise_time*1e12'
.meas tran fall_ps param='fall_time*1e12'
.meas tran clock_to_q_ps param='clock_to_q*1e12'
.meas tran toggle_ratio param='toggle/2/(period_avg/5)'

.end
