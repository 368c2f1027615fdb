* tavlok_filter: passive loop filter with the preset switch
.subckt tavlok_filter out c1 hold vpre vdd vss
R1 out c1 {3.5k*res_scale}                 $ 6.1 to 18.9 MHz at 53 to 65 uA over kv 0.8 to 2.2 per V and the corners
C1 c1 vss {25p*cap_scale}                  $ zero at 1.8 MHz
C2 out vss {0.4p*cap_scale}                $ pole at 116 MHz, so the margin with the Tref/2 lag stays above 59.6 deg over that range

* hold drive
Nhn holdb hold vss vss nmos_lvt nfin=4
Nhp holdb hold vdd vdd pmos_lvt nfin=4

* preset switches
* A plain transmission gate per line. The plan's T-connection buys nothing here, because in lock
* vpre sits on the 0.35 V tap and the off switch sees only Vctrl minus vpre.
Nsn1 out hold vpre vss nmos_rvt nfin=40    $ 25 kohm a fin pair at ss_hot, 625 ohm
Nsp1 out holdb vpre vdd pmos_rvt nfin=40
Nsn2 c1 hold vpre vss nmos_rvt nfin=40
Nsp2 c1 holdb vpre vdd pmos_rvt nfin=40

Cw1 holdb vss {wire_cap}
Cw2 c1 vss {wire_cap}
Cw3 out vss {wire_cap}
.ends
