* output buffer at 4 GHz, driven at the ring's swing and loaded by the tile clock and the divider
* the divide-by-2 finds no operating point with its clock at mid-rail at ss, 0 C, so the
* supplies ramp from zero
Vdd vdd 0 pwl(0 0 200p {vdd})
Vring vring 0 0.4
Vss vss 0 0

* complementary 4 GHz edges through kit inverters on the ring's swing
Vinp srcp 0 pulse(0 {vdd} 50p 20p 20p 105p 250p)
Vinn srcn 0 pulse({vdd} 0 50p 20p 20p 105p 250p)
Xdrvp vss vring srcp inpb INVx2_ASAP7_75t_R
Xdrvn vss vring srcn innb INVx2_ASAP7_75t_R
Rsp inpb inp 2k
Rsn innb inn 2k
Cwp inp 0 {wire_cap}
Cwn inn 0 {wire_cap}

Xbuf inp inn clk ckdiv vdd vss tavlok_buffer
Cclk clk 0 20f
Vdiv vdiv 0 pwl(0 0 200p {vdd})
Vrst rst_n 0 pwl(0 0 200p {vdd})
Xdiv2 ckdiv clk rst_n half halfb vdiv vss tavlok_div2
Chalf half 0 0.5f
Chalfb halfb 0 0.5f

* the ac coupling settles within about 5 ns, so edges are taken in the cycle that starts at 8.05 ns
.tran 0.5p 10n
.meas tran div_fall_s trig v(inn) val=0.2 rise=1 td=8.04n targ v(ckdiv) val={vdd/2} fall=1 td=8.04n
.meas tran div_rise_s trig v(inn) val=0.2 fall=1 td=8.17n targ v(ckdiv) val={vdd/2} rise=1 td=8.17n
.meas tran clk_fall_s trig v(inp) val=0.2 rise=1 td=8.17n targ v(clk) val={vdd/2} fall=1 td=8.17n
.meas tran clk_rise_s trig v(clk) val={0.2*vdd} rise=1 td=8.04n targ v(clk) val={0.8*vdd} rise=1 td=8.04n
.meas tran clk_drop_s trig v(clk) val={0.8*vdd} fall=1 td=8.17n targ v(clk) val={0.2*vdd} fall=1 td=8.17n
.meas tran supply_a avg i(vdd) from=8n to=10n
.meas tran div_delay_ps param='(div_fall_s+div_rise_s)/2*1e12'
.meas tran clk_delay_ps param='clk_fall_s*1e12'
.meas tran clk_edge_ps param='max(clk_rise_s,clk_drop_s)*1e12'
.meas tran power_uw param='-supply_a*vdd*1e6'

* passive scales of the run, printed to show that a crossing's values reach the cells
.meas tran res_scale_run param='res_scale'
.meas tran cap_scale_run param='cap_scale'
.end
