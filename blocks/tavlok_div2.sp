* tavlok_div2: true single-phase clock divide-by-two with reset
.subckt tavlok_div2 ck ckb rst_n q qb vdd vss

* ckb is not used, because a TSPC stage needs one clock phase only
Cw0 ckb vss {wire_cap}

* reset, active high
Nrp rst rst_n vdd vdd pmos_lvt nfin=1
Nrn rst rst_n vss vss nmos_lvt nfin=1

* stage 1, follows not d while ck is low
Np1 s1a d vdd vdd pmos_lvt nfin=3             $ two-high stack, so wider than the n side
Np2 x ck s1a vdd pmos_lvt nfin=3
Nn1 x d s1b vss nmos_lvt nfin=2
Nn1r s1b rst_n vss vss nmos_lvt nfin=2        $ cuts the pull-down while x is held high
Npx x rst_n vdd vdd pmos_lvt nfin=1

* stage 2, precharged while ck is low
Np3 y ck vdd vdd pmos_lvt nfin=2
Nn2 y x s2 vss nmos_lvt nfin=3                $ evaluates within a quarter of the 8 GHz cycle
Nn3 s2 ck vss vss nmos_lvt nfin=3

* stage 3, d toggles on every rising ck edge
Np4 d y vdd vdd pmos_lvt nfin=2
Nn4 d y s3 vss nmos_lvt nfin=3
Nn5 s3 ck vss vss nmos_lvt nfin=3
Npd d rst_n vdd vdd pmos_lvt nfin=1           $ holds d high when ck stops in reset

* outputs
* q is gated by the reset, because d dips at each ck edge while the stage is
* held in reset and an ungated q would clock tavlok_divp with it
Nqp1 qa d vdd vdd pmos_lvt nfin=4             $ series pair drives four clock pins of tavlok_divp
Nqp2 q rst qa vdd pmos_lvt nfin=4
Nqn1 q d vss vss nmos_lvt nfin=2
Nqn2 q rst vss vss nmos_lvt nfin=1
Nbp qb q vdd vdd pmos_lvt nfin=1
Nbn qb q vss vss nmos_lvt nfin=1

* wiring
Cw1 rst vss {wire_cap}
Cw2 s1a vss {wire_cap}
Cw3 s1b vss {wire_cap}
Cw4 x vss {wire_cap}
Cw5 y vss {wire_cap}
Cw6 s2 vss {wire_cap}
Cw7 d vss {wire_cap}
Cw8 s3 vss {wire_cap}
Cw9 qa vss {wire_cap}
Cw10 q vss {wire_cap}
Cw11 qb vss {wire_cap}
.ends
