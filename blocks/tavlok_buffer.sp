* tavlok_buffer: inverter chains from the ring to the tile clock and the divider
.subckt tavlok_buffer inp inn clk ckdiv gate_en gate_ck sleep vdd vss

* tile clock, gated at its middle stage
Cina inp a0 {6f*cap_scale}                 $ ac coupling: the ring swings only to vtop, near 0.4 V
Rfba gate_ck a_switch {150k*res_scale}     $ holds a0 at the first stage's own threshold, so clk stays near 50 %
Nasn a_switch sleep_b a0 vss nmos_lvt nfin=1  $ a pass gate, since a lone device conducts only near one rail and shifts a0's bias
Nasp a_switch sleep a0 vdd pmos_lvt nfin=1
Napu a0 sleep_b vdd vdd pmos_lvt nfin=1
Nan1 gate_ck a0 vss vss nmos_lvt nfin=3
Nap1 gate_ck a0 vdd vdd pmos_lvt nfin=3
Nan2 a2 gate_ck ag vss nmos_lvt nfin=10    $ wider than the inverter it replaces, to make up for the series device
Nag2 ag gate_en vss vss nmos_lvt nfin=24    $ static while the clock runs, so wide for a low series resistance
Nap2 a2 gate_ck vdd vdd pmos_lvt nfin=8
Npg2 a2 gate_en vdd vdd pmos_lvt nfin=1     $ only holds a2 high while gated, so no speed is needed
Nan3 clk a2 vss vss nmos_lvt nfin=20       $ 20 fF of clock input plus wire within 25 ps at ss_hot
Nap3 clk a2 vdd vdd pmos_lvt nfin=24

* divider clock
Cinb inn b0 {6f*cap_scale}                 $ equal to the clock side, so the ring sees a balanced load
Rfbb b1 b_switch {150k*res_scale}
Nbsn b_switch sleep_b b0 vss nmos_lvt nfin=1
Nbsp b_switch sleep b0 vdd pmos_lvt nfin=1
Nbpu b0 sleep_b vdd vdd pmos_lvt nfin=1
Nbn1 b1 b0 vss vss nmos_lvt nfin=3
Nbp1 b1 b0 vdd vdd pmos_lvt nfin=3
Nbn2 b2 b1 vss vss nmos_lvt nfin=2
Nbp2 b2 b1 vdd vdd pmos_lvt nfin=2
Nbn3 ckdiv b2 vss vss nmos_lvt nfin=3
Nbp3 ckdiv b2 vdd vdd pmos_lvt nfin=3

* sleep
* Asleep, Rfba and Rfbb are opened and a0 and b0 are pulled to vdd, so no inverter rests at its
* threshold. Both chains have three stages, so clk and ckdiv then rest low.
Nsln sleep_b sleep vss vss nmos_lvt nfin=1
Nslp sleep_b sleep vdd vdd pmos_lvt nfin=1

* wiring
Cwa0 a0 vss {wire_cap}
Cwa1 gate_ck vss {wire_cap}
Cwag ag vss {wire_cap}
Cwa2 a2 vss {wire_cap}
Cwb0 b0 vss {wire_cap}
Cwb1 b1 vss {wire_cap}
Cwb2 b2 vss {wire_cap}
Cwas a_switch vss {wire_cap}
Cwbs b_switch vss {wire_cap}
Cwsl sleep_b vss {wire_cap}
.ends
