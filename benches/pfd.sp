* pfd: reset width, pulse widths at +-100 ps, park and the wide-pulse flags
Vdd vdd 0 pwl(0 0 200p {vdd})
Vpfd vpfd 0 pwl(0 0 200p {vdd})

* ref and fb at 250 MHz, fb offset per cycle
* cycles 0-1 parked at +100 ps, 2-3 aligned, 4-5 +100 ps, 6-7 -100 ps, 8-9 +200 ps, 10-11 -200 ps
Vref refsrc 0 pwl(
+ 0p 0 200p {vdd} 1000p {vdd} 1020p 0 3000p 0 3020p {vdd}
+ 5000p {vdd} 5020p 0 7000p 0 7020p {vdd} 9000p {vdd} 9020p 0
+ 11000p 0 11020p {vdd} 13000p {vdd} 13020p 0 15000p 0 15020p {vdd}
+ 17000p {vdd} 17020p 0 19000p 0 19020p {vdd} 21000p {vdd} 21020p 0
+ 23000p 0 23020p {vdd} 25000p {vdd} 25020p 0 27000p 0 27020p {vdd}
+ 29000p {vdd} 29020p 0 31000p 0 31020p {vdd} 33000p {vdd} 33020p 0
+ 35000p 0 35020p {vdd} 37000p {vdd} 37020p 0 39000p 0 39020p {vdd}
+ 41000p {vdd} 41020p 0 43000p 0 43020p {vdd} 45000p {vdd} 45020p 0
+ 47000p 0 47020p {vdd})
Vfb fbsrc 0 pwl(
+ 0p 0 200p {vdd} 1100p {vdd} 1120p 0 3100p 0 3120p {vdd}
+ 5100p {vdd} 5120p 0 7100p 0 7120p {vdd} 9000p {vdd} 9020p 0
+ 11000p 0 11020p {vdd} 13000p {vdd} 13020p 0 15000p 0 15020p {vdd}
+ 17100p {vdd} 17120p 0 19100p 0 19120p {vdd} 21100p {vdd} 21120p 0
+ 23100p 0 23120p {vdd} 24900p {vdd} 24920p 0 26900p 0 26920p {vdd}
+ 28900p {vdd} 28920p 0 30900p 0 30920p {vdd} 33200p {vdd} 33220p 0
+ 35200p 0 35220p {vdd} 37200p {vdd} 37220p 0 39200p 0 39220p {vdd}
+ 40800p {vdd} 40820p 0 42800p 0 42820p {vdd} 44800p {vdd} 44820p 0
+ 46800p 0 46820p {vdd})
Vpark parksrc 0 pwl(0 0 7000p 0 7020p {vdd})
Xdrref 0 vdd refsrc ref INVx1_ASAP7_75t_R
Xdrfb 0 vdd fbsrc fb INVx1_ASAP7_75t_R
Xdrpark 0 vdd parksrc park INVx1_ASAP7_75t_R
Cwref ref 0 {wire_cap}
Cwfb fb 0 {wire_cap}
Cwpark park 0 {wire_cap}

Xdut ref fb park up upb dn dnb up_wide dn_wide vpfd 0 tavlok_pfd

* pump switch drivers and flag synchronisers
Cup up 0 1f
Cupb upb 0 1f
Cdn dn 0 1f
Cdnb dnb 0 1f
Cupw up_wide 0 1f
Cdnw dn_wide 0 1f

* the run starts from zero with the supply ramped
.tran 1p 48n 0 3p uic

.meas tran parked_up max v(up) from=0.5n to=6.9n
.meas tran up_aligned trig v(up) val={vdd/2} rise=1 td=12.5n targ v(up) val={vdd/2} fall=1 td=12.5n
.meas tran dn_aligned trig v(dn) val={vdd/2} rise=1 td=12.5n targ v(dn) val={vdd/2} fall=1 td=12.5n
.meas tran reset_ps param='min(up_aligned, dn_aligned)*1e12'
.meas tran up_lag trig v(up) val={vdd/2} rise=1 td=20.5n targ v(up) val={vdd/2} fall=1 td=20.5n
.meas tran up_ps param='up_lag*1e12'
.meas tran dn_lead trig v(dn) val={vdd/2} rise=1 td=28.5n targ v(dn) val={vdd/2} fall=1 td=28.5n
.meas tran dn_ps param='dn_lead*1e12'
.meas tran up_wide_lag find v(up_wide) at=39n
.meas tran up_wide param='up_wide_lag > vdd/2 ? 1 : 0'
.meas tran dn_wide_lead find v(dn_wide) at=47n
.meas tran dn_wide param='dn_wide_lead > vdd/2 ? 1 : 0'
.meas tran up_wide_lead find v(up_wide) at=47n
.meas tran up_wide_cleared param='up_wide_lead < vdd/2 ? 1 : 0'
.meas tran supply_avg avg i(Vpfd) from=9n to=17n
.meas tran power_uw param='-supply_avg*vdd*1e6'

* passive scales of the run, printed to show that a crossing's values reach the cells
.meas tran res_scale_run param='res_scale'
.meas tran cap_scale_run param='cap_scale'
.end
