* output buffer driven by complementary 4 GHz edges
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vss vss 0 0

* complementary edges through kit inverters on their own supply
Vinp srcp 0 pulse(0 {vdd} 50p 20p 20p 105p 250p)
Vinn srcn 0 pulse({vdd} 0 50p 20p 20p 105p 250p)
Xdrvp vss vdrv srcp inpb INVx2_ASAP7_75t_R
Xdrvn vss vdrv srcn innb INVx2_ASAP7_75t_R
Rsp inpb inp 2k
Rsn innb inn 2k

Xbuf inp inn clk ckdiv vdd vss tavlok_buffer
Cclk clk 0 20f
Cckdiv ckdiv 0 2f

.tran 0.5p 3n
.meas tran delay_s trig v(inp) val={vdd/2} rise=8 targ v(clk) val={vdd/2} fall=8
.meas tran rise_s trig v(clk) val={0.2*vdd} rise=8 targ v(clk) val={0.8*vdd} rise=8
.meas tran supply_a avg i(vdd) from=1n to=3n
.meas tran delay_ps param='delay_s*1e12'
.meas tran clk_rise_ps param='rise_s*1e12'
.meas tran power_uw param='-supply_a*vdd*1e6'
.end
