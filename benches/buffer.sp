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

Xbuf inp inn clk ckdiv gate_en gate_ck vss vdd vss tavlok_buffer
Cclk clk 0 20f
Vdiv vdiv 0 pwl(0 0 200p {vdd})
Vrst rst_n 0 pwl(0 0 200p {vdd})
Xdiv2 ckdiv clk rst_n half halfb vdiv vss tavlok_div2
Chalf half 0 0.5f
Chalfb halfb 0 0.5f

* the gate open, its enable from tavlok_clkgate as in the loop
Vclken clk_en 0 pwl(0 0 200p {vdd})
Xgate clk_en rst_n ckdiv gate_ck gate_en vdd vss tavlok_clkgate

* the chain as it was before the gate, on drivers, loads and a supply of its own, as the reference for gate_delay
Vdref vdref 0 pwl(0 0 200p {vdd})
Xrdrvp vss vring srcp rinpb INVx2_ASAP7_75t_R
Xrdrvn vss vring srcn rinnb INVx2_ASAP7_75t_R
Rrsp rinpb rinp 2k
Rrsn rinnb rinn 2k
Crwp rinp 0 {wire_cap}
Crwn rinn 0 {wire_cap}
Xref rinp rinn rclk rckdiv vdref vss reference_buffer
Crclk rclk 0 20f
Xrdiv2 rckdiv rclk rst_n rhalf rhalfb vdiv vss tavlok_div2
Crhalf rhalf 0 0.5f
Crhalfb rhalfb 0 0.5f

* asleep, on a supply of its own, with the ring stopped and the gate closed as the sleep sequence leaves them
Vdsleep vdsleep 0 pwl(0 0 200p {vdd})
Vsleep sleep 0 pwl(0 0 200p {vdd})
Xsleep vss vss sclk sckdiv vss sgate_ck sleep vdsleep vss tavlok_buffer
Csclk sclk 0 20f
Csckdiv sckdiv 0 2f

.subckt reference_buffer inp inn clk ckdiv vdd vss

* tile clock
Cina inp a0 {6f*cap_scale}
Rfba a1 a0 {150k*res_scale}
Nan1 a1 a0 vss vss nmos_lvt nfin=3
Nap1 a1 a0 vdd vdd pmos_lvt nfin=3
Nan2 a2 a1 vss vss nmos_lvt nfin=8
Nap2 a2 a1 vdd vdd pmos_lvt nfin=8
Nan3 clk a2 vss vss nmos_lvt nfin=20
Nap3 clk a2 vdd vdd pmos_lvt nfin=24

* divider clock
Cinb inn b0 {6f*cap_scale}
Rfbb b1 b0 {150k*res_scale}
Nbn1 b1 b0 vss vss nmos_lvt nfin=3
Nbp1 b1 b0 vdd vdd pmos_lvt nfin=3
Nbn2 b2 b1 vss vss nmos_lvt nfin=2
Nbp2 b2 b1 vdd vdd pmos_lvt nfin=2
Nbn3 ckdiv b2 vss vss nmos_lvt nfin=3
Nbp3 ckdiv b2 vdd vdd pmos_lvt nfin=3

* wiring
Cwa0 a0 vss {wire_cap}
Cwa1 a1 vss {wire_cap}
Cwa2 a2 vss {wire_cap}
Cwb0 b0 vss {wire_cap}
Cwb1 b1 vss {wire_cap}
Cwb2 b2 vss {wire_cap}
.ends

* the ac coupling settles within about 5 ns, so edges are taken in the cycle that starts at 8.05 ns
.tran 0.5p 10n
.meas tran div_fall_s trig v(inn) val=0.2 rise=1 td=8.04n targ v(ckdiv) val={vdd/2} fall=1 td=8.04n
.meas tran div_rise_s trig v(inn) val=0.2 fall=1 td=8.17n targ v(ckdiv) val={vdd/2} rise=1 td=8.17n
.meas tran clk_fall_s trig v(inp) val=0.2 rise=1 td=8.17n targ v(clk) val={vdd/2} fall=1 td=8.17n
.meas tran clk_up_s trig v(inp) val=0.2 fall=1 td=8.04n targ v(clk) val={vdd/2} rise=1 td=8.04n
.meas tran ref_fall_s trig v(rinp) val=0.2 rise=1 td=8.17n targ v(rclk) val={vdd/2} fall=1 td=8.17n
.meas tran ref_up_s trig v(rinp) val=0.2 fall=1 td=8.04n targ v(rclk) val={vdd/2} rise=1 td=8.04n
.meas tran gate_en_v find v(gate_en) at=8n
.meas tran clk_rise_s trig v(clk) val={0.2*vdd} rise=1 td=8.04n targ v(clk) val={0.8*vdd} rise=1 td=8.04n
.meas tran clk_drop_s trig v(clk) val={0.8*vdd} fall=1 td=8.17n targ v(clk) val={0.2*vdd} fall=1 td=8.17n
.meas tran supply_a avg i(vdd) from=8n to=10n
.meas tran sleep_supply_a avg i(vdsleep) from=8n to=10n
.meas tran sleep_clk_v find v(sclk) at=10n
.meas tran sleep_ckdiv_v find v(sckdiv) at=10n
.meas tran div_delay_ps param='(div_fall_s+div_rise_s)/2*1e12'
.meas tran clk_delay_ps param='clk_fall_s*1e12'
.meas tran clk_edge_ps param='max(clk_rise_s,clk_drop_s)*1e12'
.meas tran power_uw param='-supply_a*vdd*1e6'
.meas tran gate_delay_ps param='((clk_fall_s+clk_up_s)-(ref_fall_s+ref_up_s))/2*1e12'
.meas tran gate_en_pct param='gate_en_v/vdd*100'
.meas tran sleep_power_uw param='-sleep_supply_a*vdd*1e6'
.meas tran sleep_clk_pct param='sleep_clk_v/vdd*100'
.meas tran sleep_ckdiv_pct param='sleep_ckdiv_v/vdd*100'

* passive scales of the run, printed to show that a crossing's values reach the cells
.meas tran res_scale_run param='res_scale'
.meas tran cap_scale_run param='cap_scale'
.end
