* tavlok_clkgate: clk_en synchronised on ckdiv, then latched while the clock chain's input is low
.subckt tavlok_clkgate clk_en rst_n ckdiv gate_ck gate_en vdd vss

* clocks and reset
Nckn ckb ckdiv vss vss nmos_lvt nfin=1
Nckp ckb ckdiv vdd vdd pmos_lvt nfin=1
Ngkn gkb gate_ck vss vss nmos_lvt nfin=1      $ one fin each, so gate_ck carries four fins of gate in all
Ngkp gkb gate_ck vdd vdd pmos_lvt nfin=1
Nrsn rst rst_n vss vss nmos_lvt nfin=1
Nrsp rst rst_n vdd vdd pmos_lvt nfin=1

* first flop, falling ckdiv, master open while ckdiv is high
* one fin throughout, since the flops see one load each and a whole ring cycle to settle
Nm1n m1 ckdiv clk_en vss nmos_lvt nfin=1
Nm1p m1 ckb clk_en vdd pmos_lvt nfin=1
Nb1n mb1 m1 mx1 vss nmos_lvt nfin=1          $ nand with rst_n, so reset sets the master too
Nb1r mx1 rst_n vss vss nmos_lvt nfin=1
Nb1p mb1 m1 vdd vdd pmos_lvt nfin=1
Nb1s mb1 rst_n vdd vdd pmos_lvt nfin=1
Nk1n mk1 mb1 vss vss nmos_lvt nfin=1
Nk1p mk1 mb1 vdd vdd pmos_lvt nfin=1
Nl1n m1 ckb mk1 vss nmos_lvt nfin=1
Nl1p m1 ckdiv mk1 vdd pmos_lvt nfin=1
Ns1n s1 ckb mb1 vss nmos_lvt nfin=1
Ns1p s1 ckdiv mb1 vdd pmos_lvt nfin=1
Nq1n q1 s1 vss vss nmos_lvt nfin=1           $ nor with rst, so q1 falls at reset with ckdiv stopped
Nq1r q1 rst vss vss nmos_lvt nfin=1
Nq1p q1 s1 qx1 vdd pmos_lvt nfin=2          $ two in series, so twice the n side
Nq1s qx1 rst vdd vdd pmos_lvt nfin=2
Nj1n sk1 q1 vss vss nmos_lvt nfin=1
Nj1p sk1 q1 vdd vdd pmos_lvt nfin=1
Nt1n s1 ckdiv sk1 vss nmos_lvt nfin=1
Nt1p s1 ckb sk1 vdd pmos_lvt nfin=1

* second flop, as the first
Nm2n m2 ckdiv q1 vss nmos_lvt nfin=1
Nm2p m2 ckb q1 vdd pmos_lvt nfin=1
Nb2n mb2 m2 mx2 vss nmos_lvt nfin=1
Nb2r mx2 rst_n vss vss nmos_lvt nfin=1
Nb2p mb2 m2 vdd vdd pmos_lvt nfin=1
Nb2s mb2 rst_n vdd vdd pmos_lvt nfin=1
Nk2n mk2 mb2 vss vss nmos_lvt nfin=1
Nk2p mk2 mb2 vdd vdd pmos_lvt nfin=1
Nl2n m2 ckb mk2 vss nmos_lvt nfin=1
Nl2p m2 ckdiv mk2 vdd pmos_lvt nfin=1
Ns2n s2 ckb mb2 vss nmos_lvt nfin=1
Ns2p s2 ckdiv mb2 vdd pmos_lvt nfin=1
Nq2n q2 s2 vss vss nmos_lvt nfin=1
Nq2r q2 rst vss vss nmos_lvt nfin=1
Nq2p q2 s2 qx2 vdd pmos_lvt nfin=2
Nq2s qx2 rst vdd vdd pmos_lvt nfin=2
Nj2n sk2 q2 vss vss nmos_lvt nfin=1
Nj2p sk2 q2 vdd vdd pmos_lvt nfin=1
Nt2n s2 ckdiv sk2 vss nmos_lvt nfin=1
Nt2p s2 ckb sk2 vdd pmos_lvt nfin=1

* latch, open while gate_ck is low, when the nand's output is high whatever gate_en does
Nlon lt gkb q2 vss nmos_lvt nfin=1
Nlop lt gate_ck q2 vdd pmos_lvt nfin=1
Nlbn ltb lt lx vss nmos_lvt nfin=1
Nlbr lx rst_n vss vss nmos_lvt nfin=1
Nlbp ltb lt vdd vdd pmos_lvt nfin=1
Nlbs ltb rst_n vdd vdd pmos_lvt nfin=1
Nen gate_en ltb vss vss nmos_lvt nfin=2        $ twice the rest, for the 25 fins of gate in the nand
Nep gate_en ltb vdd vdd pmos_lvt nfin=2
Nlkn lt gate_ck gate_en vss nmos_lvt nfin=1
Nlkp lt gkb gate_en vdd pmos_lvt nfin=1

* wiring
Cw1 ckb vss {wire_cap}
Cw2 gkb vss {wire_cap}
Cw3 rst vss {wire_cap}
Cw4 m1 vss {wire_cap}
Cw5 mb1 vss {wire_cap}
Cw6 s1 vss {wire_cap}
Cw7 q1 vss {wire_cap}
Cw8 m2 vss {wire_cap}
Cw9 mb2 vss {wire_cap}
Cw10 s2 vss {wire_cap}
Cw11 q2 vss {wire_cap}
Cw12 lt vss {wire_cap}
Cw13 ltb vss {wire_cap}
Cw14 gate_en vss {wire_cap}
.ends
