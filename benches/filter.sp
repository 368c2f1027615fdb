* loop filter preset through the hold switch
Vdd vdd 0 {vdd}
Vtap tap 0 0.35
Rtap tap vpre 200
Cpre vpre 0 1p

* hold edge through a kit inverter
Vh holdin 0 pulse({vdd} 0 2n 20p 20p 64n 200n)
Xh vss vdd holdin hold INVx1_ASAP7_75t_R
Cwhold hold 0 {wire_cap}
Vss vss 0 0

* preset from both ends of the Vctrl range
Xhigh outh c1h hold vpre vdd 0 tavlok_filter
Xlow outl c1l hold vpre vdd 0 tavlok_filter
.ic v(outh)=0.45 v(c1h)=0.45 v(outl)=0.25 v(c1l)=0.25

* R1 from 10 uA into out with c1 held and the preset switch open
Vc1r c1r 0 0.35
Ir 0 outr 10u
Xr outr c1r vss vpre vdd 0 tavlok_filter
.ic v(outr)=0.35

.tran 10p 80n uic
.meas tran high_v find v(c1h) at=66n
.meas tran low_v find v(c1l) at=66n
.meas tran tap_v find v(vpre) at=66n
.meas tran preset_high_mv param='abs(high_v-tap_v)*1000'
.meas tran preset_low_mv param='abs(low_v-tap_v)*1000'
.meas tran r1_out find v(outr) at=66n
.meas tran r1_c1 find v(c1r) at=66n
.meas tran r1_kohm param='(r1_out-r1_c1)/10u/1k'

* passive scales of the run, printed to show that a crossing's values reach the cells
.meas tran res_scale_run param='res_scale'
.meas tran cap_scale_run param='cap_scale'

.end
