* gate leakage and capacitance of thin-oxide MOS capacitors at ff, 0.735 V, 100 C, a fin each
.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
.endc
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.temp 100
.option num_threads=1
.param vc=0.35

* gate on the c1 side, channel to vss (n) or vdd (p)
Vdd vdd 0 0.735
Vnl gnl 0 dc {vc} ac 1
Nnl 0 gnl 0 0 nmos_lvt nfin=1000
Vnr gnr 0 dc {vc} ac 1
Nnr 0 gnr 0 0 nmos_rvt nfin=1000
Vns gns 0 dc {vc} ac 1
Nns 0 gns 0 0 nmos_slvt nfin=1000
Vpl gpl 0 dc {vc} ac 1
Npl vdd gpl vdd vdd pmos_lvt nfin=1000

* leakage in pA and capacitance in aF, a fin, over the Vctrl range
.control
foreach v 0.25 0.30 0.35 0.40 0.45
  alterparam vc=$v
  reset
  op
  let leak = abs(-i(vnl)) * 1e9
  echo "nmos_lvt_leak_pa_at_$v = $&leak"
  let leak = abs(-i(vnr)) * 1e9
  echo "nmos_rvt_leak_pa_at_$v = $&leak"
  let leak = abs(-i(vns)) * 1e9
  echo "nmos_slvt_leak_pa_at_$v = $&leak"
  let leak = abs(-i(vpl)) * 1e9
  echo "pmos_lvt_leak_pa_at_$v = $&leak"
  ac lin 1 1meg 1meg
  let cap = imag(-i(vnl)) / (2 * pi * 1e6) * 1e15
  echo "nmos_lvt_cap_af_at_$v = $&cap"
  let cap = imag(-i(vnr)) / (2 * pi * 1e6) * 1e15
  echo "nmos_rvt_cap_af_at_$v = $&cap"
  let cap = imag(-i(vns)) / (2 * pi * 1e6) * 1e15
  echo "nmos_slvt_cap_af_at_$v = $&cap"
  let cap = imag(-i(vpl)) / (2 * pi * 1e6) * 1e15
  echo "pmos_lvt_cap_af_at_$v = $&cap"
end
.endc
.end
