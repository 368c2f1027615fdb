* tavlok_buffer: inverter chains from the ring to the tile clock and the divider
.subckt tavlok_buffer inp inn clk ckdiv vdd vss

* tile clock
Nan1 a1 inp vss vss nmos_lvt nfin=3        $ lvt: the ring swings only to vtop, and slvt would leak at that level
Nap1 a1 inp vdd vdd pmos_lvt nfin=3
Nan2 a2 a1 vss vss nmos_lvt nfin=6
Nap2 a2 a1 vdd vdd pmos_lvt nfin=6
Nan3 clk a2 vss vss nmos_lvt nfin=16       $ 20 fF of clock input plus wire
Nap3 clk a2 vdd vdd pmos_lvt nfin=16

* divider clock
Nbn1 b1 inn vss vss nmos_lvt nfin=3        $ equal to the first clock stage, so the ring sees a balanced load
Nbp1 b1 inn vdd vdd pmos_lvt nfin=3
Nbn2 b2 b1 vss vss nmos_lvt nfin=2
Nbp2 b2 b1 vdd vdd pmos_lvt nfin=2
Nbn3 ckdiv b2 vss vss nmos_lvt nfin=3
Nbp3 ckdiv b2 vdd vdd pmos_lvt nfin=3

* wiring
Cwa1 a1 vss {wire_cap}
Cwa2 a2 vss {wire_cap}
Cwb1 b1 vss {wire_cap}
Cwb2 b2 vss {wire_cap}
.ends
