* bias start-up, the 32 vpre taps and vpre under load

* charges of a few 0.1 fF on gate-only nets are below the default chgtol, and the step
* control then stalls on an en or vsel edge, so the tolerance is lowered
.option chgtol=1e-17

* each tap holds for three windows: idle, sinking, sourcing
.param window=120n
.param first=400n

* supplies, the bias on its own source so that its power can be read
Vdd vdd 0 pwl(0 0 2n {vdd})
Vddb vddb vdd 0

* en rises at 10 ns, and vsel counts up from tap 0 after its load windows
Ven en0 0 pwl(0 0 10n 0 10.03n {vdd})
Ren en0 en 1k
Vsel0 vsel00 0 pulse(0 {vdd} {first + 2*window} 0.03n 0.03n {3*window - 0.03n} {6*window})
Vsel1 vsel10 0 pulse(0 {vdd} {first + 5*window} 0.03n 0.03n {6*window - 0.03n} {12*window})
Vsel2 vsel20 0 pulse(0 {vdd} {first + 11*window} 0.03n 0.03n {12*window - 0.03n} {24*window})
Vsel3 vsel30 0 pulse(0 {vdd} {first + 23*window} 0.03n 0.03n {24*window - 0.03n} {48*window})
Vsel4 vsel40 0 pulse(0 {vdd} {first + 47*window} 0.03n 0.03n {48*window - 0.03n} {96*window})
Rsel0 vsel00 vsel0 1k
Rsel1 vsel10 vsel1 1k
Rsel2 vsel20 vsel2 1k
Rsel3 vsel30 vsel3 1k
Rsel4 vsel40 vsel4 1k
Cwen en 0 {wire_cap}
Cwsel0 vsel0 0 {wire_cap}
Cwsel1 vsel1 0 {wire_cap}
Cwsel2 vsel2 0 {wire_cap}
Cwsel3 vsel3 0 {wire_cap}
Cwsel4 vsel4 0 {wire_cap}

* the pump holds ibias, parked as during hold
Vib ibias_pump ibias 0
Xbias en vsel0 vsel1 vsel2 vsel3 vsel4 ibias vpre vddb 0 tavlok_bias
Xpump 0 vdd 0 vdd out c1 ibias_pump vdd 0 tavlok_pump
Cwib ibias 0 {wire_cap}
Cwpre vpre 0 {wire_cap}

* filter preset through the hold switch
Vhold hold 0 {vdd}
Xfilter out c1 hold vpre vdd 0 tavlok_filter

* 50 uA into vpre, then out of it, at each tap
Isink 0 vpre pulse(0 50u {first} 0.1n 0.1n {window - 0.1n} {3*window})
Isource vpre 0 pulse(0 50u {first + window} 0.1n 0.1n {window - 0.1n} {3*window})

* passive scales of the run, printed to show that a crossing's values reach the cells
.meas tran res_scale_run param='res_scale'
.meas tran cap_scale_run param='cap_scale'
.control
* window timing, read back from the load source
let load = @isink[pulse]
let first = load[2]
let window = load[6]/3
let stop = first + 95*window
tran 1n $&stop

* vpre is read by index below, so every vector goes onto the 1 ns grid
linearize

* settling from en, against the values at the end of tap 0's idle window
let idle_end = first - 1n
meas tran ibias_end find i(vib) at=$&idle_end
meas tran vpre_end find v(vpre) at=$&idle_end
let ibias_error = abs(i(vib) - ibias_end)/abs(ibias_end)
let vpre_error = abs(v(vpre) - vpre_end)/vpre_end
meas tran ibias_settled when ibias_error=0.01 cross=last from=10n to=$&idle_end
meas tran vpre_settled when vpre_error=0.01 cross=last from=10n to=$&idle_end
let ibias_ua = ibias_end*1e6
let ibias_settle_ns = (ibias_settled - 10n)*1e9
let vpre_settle_ns = (vpre_settled - 10n)*1e9
let both = vector(2)
let both[0] = ibias_settle_ns
let both[1] = vpre_settle_ns
let settle_ns = vecmax(both)

* bias and vpre power, with no load, over the last 100 ns of tap 0's idle window
let power_start = first - 100n
meas tran bias_current avg i(vddb) from=$&power_start to=$&idle_end
meas tran supply find v(vdd) at=$&idle_end
let bias_power_mw = -bias_current*supply*1e3

* vpre at the end of each window, against the selected tap and against its target
let idle = vector(32)
let offset = vector(32)
let sink = vector(32)
let source = vector(32)
let error = vector(96)
let wrong = 0
let step = supply*0.0065/0.7
let window_at = floor(window/1n + 0.5)
let tap = 0
while tap lt 32
  let at = floor((first - 1n + 3*tap*window)/1n + 0.5)
  let idle[tap] = v(vpre)[at]
  let offset[tap] = abs(v(vpre)[at] - v(xbias.vref)[at])
  let target = supply*(0.2525 + 0.0065*tap)/0.7
  let sink[tap] = abs(v(vpre)[at + window_at] - v(xbias.vref)[at + window_at])
  let source[tap] = abs(v(vpre)[at + 2*window_at] - v(xbias.vref)[at + 2*window_at])
  let error[3*tap] = abs(v(vpre)[at] - target)
  let error[3*tap + 1] = abs(v(vpre)[at + window_at] - target)
  let error[3*tap + 2] = abs(v(vpre)[at + 2*window_at] - target)
  let worst = vecmax(error[3*tap, 3*tap + 2])
  let wrong = wrong + (worst gt step/2)
  let tap = tap + 1
end
let vpre_low_v = idle[3]
let vpre_mid_v = idle[15]
let vpre_high_v = idle[27]
let vpre_offset_mv = vecmax(offset)*1e3
let vpre_sink_mv = vecmax(sink)*1e3
let vpre_source_mv = vecmax(source)*1e3
let vpre_error_mv = vecmax(error)*1e3
let tap_select = wrong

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
echo "vpre_error_mv = $&vpre_error_mv"
echo "tap_select = $&tap_select"
echo "bias_power_mw = $&bias_power_mw"
.endc
.end
