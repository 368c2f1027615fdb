* tavlok_leaf: one of each element the estimate reads
.subckt tavlok_leaf a b vdd vss mismatch=0
Nn a b vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 25m/sqrt(4), 1)}  $ two fingers
Np a b vdd vdd pmos_slvt nfin=2 nf=3
Cload a vss {1p*cap_scale}
Rfb a b {2k*res_scale}
Cwa a vss {wire_cap}
.ends tavlok_leaf
