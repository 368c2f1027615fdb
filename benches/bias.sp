* bias start-up, preset taps and vpre under load

* charges of a few 0.1 fF on gate-only nets are below the default chgtol, and the step
* control then stalls on an en or vsel edge, so the tolerance is lowered
.option chgtol=1e-17

* supplies, the bias on its own source so that its power can be read
Vdd vdd 0 pwl(0 0 2n {vdd})
Vddb vddb vdd 0

* en rises at 10 ns, vsel steps through the three taps
Ven en0 0 pwl(0 0 10n 0 10.03n {vdd})
Ren en0 en 1k
Vsel0 vsel00 0 pwl(0 0 600n 0 600.03n {vdd} 1000n {vdd} 1000.03n 0)
Vsel1 vsel10 0 pwl(0 0 1000n 0 1000.03n {vdd})
Rsel0 vsel00 vsel0 1k
Rsel1 vsel10 vsel1 1k
Cwen en 0 {wire_cap}
Cwsel0 vsel0 0 {wire_cap}
Cwsel1 vsel1 0 {wire_cap}

* the pump holds ibias, parked as during hold
Vib ibias_pump ibias 0
Xbias en vsel0 vsel1 ibias vpre vddb 0 tavlok_bias
Xpump 0 vdd 0 vdd out c1 ibias_pump vdd 0 tavlok_pump
Cwib ibias 0 {wire_cap}
Cwpre vpre 0 {wire_cap}

* filter preset through the hold switch
Vhold hold 0 {vdd}
Xfilter out c1 hold vpre vdd 0 tavlok_filter

* 50 uA into vpre, then out of it, at each tap
Iload 0 vpre pwl(0 0 400n 0 400.1n 50u 500n 50u 500.1n -50u 600n -50u 600.1n 0
+ 800n 0 800.1n 50u 900n 50u 900.1n -50u 1000n -50u 1000.1n 0
+ 1200n 0 1200.1n 50u 1300n 50u 1300.1n -50u 1400n -50u)

* passive scales of the run, printed to show that a crossing's values reach the cells
.meas tran res_scale_run param='res_scale'
.meas tran cap_scale_run param='cap_scale'

.control
tran 0.2n 1400n

* settling from en, against the values at 400 ns
meas tran ibias_end find i(vib) at=399n
meas tran vpre_end find v(vpre) at=399n
let ibias_error = abs(i(vib) - ibias_end)/abs(ibias_end)
let vpre_error = abs(v(vpre) - vpre_end)/vpre_end
meas tran ibias_settled when ibias_error=0.01 cross=last from=10n to=399n
meas tran vpre_settled when vpre_error=0.01 cross=last from=10n to=399n
let ibias_ua = ibias_end*1e6
let ibias_settle_ns = (ibias_settled - 10n)*1e9
let vpre_settle_ns = (vpre_settled - 10n)*1e9
let both = vector(2)
let both[0] = ibias_settle_ns
let both[1] = vpre_settle_ns
let settle_ns = vecmax(both)

* taps and load errors, each at the end of its 100 ns window
meas tran low_idle find v(vpre) at=399n
meas tran low_tap find v(xbias.tap27) at=399n
meas tran low_sink find v(vpre) at=499n
meas tran low_source find v(vpre) at=599n
meas tran mid_idle find v(vpre) at=799n
meas tran mid_tap find v(xbias.tap35) at=799n
meas tran mid_sink find v(vpre) at=899n
meas tran mid_source find v(vpre) at=999n
meas tran high_idle find v(vpre) at=1199n
meas tran high_tap find v(xbias.tap43) at=1199n
meas tran high_sink find v(vpre) at=1299n
meas tran high_source find v(vpre) at=1399n
let vpre_low_v = low_idle
let vpre_mid_v = mid_idle
let vpre_high_v = high_idle
let offset = vector(3)
let offset[0] = abs(low_idle - low_tap)
let offset[1] = abs(mid_idle - mid_tap)
let offset[2] = abs(high_idle - high_tap)
let sink = vector(3)
let sink[0] = abs(low_sink - low_tap)
let sink[1] = abs(mid_sink - mid_tap)
let sink[2] = abs(high_sink - high_tap)
let source = vector(3)
let source[0] = abs(low_source - low_tap)
let source[1] = abs(mid_source - mid_tap)
let source[2] = abs(high_source - high_tap)
let vpre_offset_mv = vecmax(offset)*1e3
let vpre_sink_mv = vecmax(sink)*1e3
let vpre_source_mv = vecmax(source)*1e3

* bias and vpre power, with no load, over the last 100 ns before the load steps
meas tran bias_current avg i(vddb) from=300n to=399n
meas tran supply find v(vdd) at=399n
let bias_power_mw = -bias_current*supply*1e3

echo "ibias_ua = $&ibias_ua"
echo "ibias_settle_ns = $&ibias_settle_ns"
echo "vpre_settle_ns = $&vpre_settle_ns"
echo "settle_ns = $&settle_ns"
echo "vpre_low_v = $&vpre_low_v"
echo "vpre_mid_v = $&vpre_mid_v"
echo "vpre_high_v = $&vpre_high_v"
echo "vpre_offset_mv = $&vpre_offset_mv"
echo "vpre_sink_mv = $&vpre_sink_mv"
echo "vpre_source_mv = $&vpre_source_mv"
echo "bias_power_mw = $&bias_power_mw"
.endc
.end
