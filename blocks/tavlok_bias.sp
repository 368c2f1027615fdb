* tavlok_bias: constant-gm reference with start-up, and the buffered vpre preset from 32 taps
.subckt tavlok_bias en vsel0 vsel1 vsel2 vsel3 vsel4 ibias vpre vdd vss mismatch=0

* constant-gm core
Ndio1 vbn vbn dio1 vss nmos_lvt nfin=24 delvtrand={mismatch*agauss(0, 25m/sqrt(24), 1)}  $ weak inversion, gm/id about 28
Ndio2 dio1 vbn vss vss nmos_lvt nfin=24 delvtrand={mismatch*agauss(0, 25m/sqrt(24), 1)}
Ngm1 vbp vbn gm1 vss nmos_lvt nfin=192 delvtrand={mismatch*agauss(0, 25m/sqrt(192), 1)}  $ k = 8, so i*r = n*vt*ln(8), about 70 mV
Ngm2 gm1 vbn src vss nmos_lvt nfin=192 delvtrand={mismatch*agauss(0, 25m/sqrt(192), 1)}
Rgm src vss {6.8k*res_scale}             $ about 10 uA at tt
Np11 vbn vbp p11 vdd pmos_lvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Np12 p11 vbp vdd vdd pmos_lvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Np21 vbp vbp p21 vdd pmos_lvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Np22 p21 vbp vdd vdd pmos_lvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Cbn vbn vss {1p*cap_scale}
Cbp vbp vdd {1p*cap_scale}

* start-up and enable
Nenbp enb en vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nenbn enb en vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nst1 kick enb st1 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}     $ weak pull-up, loses to the sense device once vbn is up
Nst2 st1 enb vdd vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}
Nsense kick vbn vss vss nmos_slvt nfin=32 delvtrand={mismatch*agauss(0, 25m/sqrt(32), 1)}
Nstoff kick enb vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}
Nkick vbp kick vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Noffn vbn enb vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Noffp vbp en vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}

* reference current to the pump
Nout1 ibias vbn out1 vss nmos_lvt nfin=24 delvtrand={mismatch*agauss(0, 25m/sqrt(24), 1)} $ copy of the diode, 1:1
Nout2 out1 vbn vss vss nmos_lvt nfin=24 delvtrand={mismatch*agauss(0, 25m/sqrt(24), 1)}
Nparki ibias en vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}   $ turns the pump sources off while disabled

* tap ladder, a fraction of vdd, off with en low
Rtop vdd tap31 {24.6k*res_scale}                  $ 0.246 V at 0.7 V above the top tap, 10 uA through 70 kOhm
Rtap31 tap31 tap30 {650*res_scale}  $ one tap, 6.5 mV at 0.7 V
Rtap30 tap30 tap29 {650*res_scale}
Rtap29 tap29 tap28 {650*res_scale}
Rtap28 tap28 tap27 {650*res_scale}
Rtap27 tap27 tap26 {650*res_scale}
Rtap26 tap26 tap25 {650*res_scale}
Rtap25 tap25 tap24 {650*res_scale}
Rtap24 tap24 tap23 {650*res_scale}
Rtap23 tap23 tap22 {650*res_scale}
Rtap22 tap22 tap21 {650*res_scale}
Rtap21 tap21 tap20 {650*res_scale}
Rtap20 tap20 tap19 {650*res_scale}
Rtap19 tap19 tap18 {650*res_scale}
Rtap18 tap18 tap17 {650*res_scale}
Rtap17 tap17 tap16 {650*res_scale}
Rtap16 tap16 tap15 {650*res_scale}
Rtap15 tap15 tap14 {650*res_scale}
Rtap14 tap14 tap13 {650*res_scale}
Rtap13 tap13 tap12 {650*res_scale}
Rtap12 tap12 tap11 {650*res_scale}
Rtap11 tap11 tap10 {650*res_scale}
Rtap10 tap10 tap9 {650*res_scale}
Rtap9 tap9 tap8 {650*res_scale}
Rtap8 tap8 tap7 {650*res_scale}
Rtap7 tap7 tap6 {650*res_scale}
Rtap6 tap6 tap5 {650*res_scale}
Rtap5 tap5 tap4 {650*res_scale}
Rtap4 tap4 tap3 {650*res_scale}
Rtap3 tap3 tap2 {650*res_scale}
Rtap2 tap2 tap1 {650*res_scale}
Rtap1 tap1 tap0 {650*res_scale}
Rbottom tap0 foot {25.17k*res_scale}              $ 0.2525 V at 0.7 V less the footer's 83 Ohm at tt
Nfoot foot en vss vss nmos_lvt nfin=64 delvtrand={mismatch*agauss(0, 25m/sqrt(64), 1)}  $ 83 Ohm at tt, 114 Ohm at ss_hot

* select complements
Nsel0bp vsel0b vsel0 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nsel0bn vsel0b vsel0 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nsel1bp vsel1b vsel1 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nsel1bn vsel1b vsel1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nsel2bp vsel2b vsel2 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nsel2bn vsel2b vsel2 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nsel3bp vsel3b vsel3 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nsel3bn vsel3b vsel3 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nsel4bp vsel4b vsel4 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nsel4bn vsel4b vsel4 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}

* select tree, one level a bit
Nn0_0 tree1_0 vsel0b tap0 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}  $ slvt pair conducts over the whole tap range at every corner, and the tree drives only a gate
Np0_0 tree1_0 vsel0 tap0 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_1 tree1_0 vsel0 tap1 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_1 tree1_0 vsel0b tap1 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_2 tree1_1 vsel0b tap2 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_2 tree1_1 vsel0 tap2 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_3 tree1_1 vsel0 tap3 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_3 tree1_1 vsel0b tap3 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_4 tree1_2 vsel0b tap4 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_4 tree1_2 vsel0 tap4 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_5 tree1_2 vsel0 tap5 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_5 tree1_2 vsel0b tap5 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_6 tree1_3 vsel0b tap6 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_6 tree1_3 vsel0 tap6 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_7 tree1_3 vsel0 tap7 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_7 tree1_3 vsel0b tap7 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_8 tree1_4 vsel0b tap8 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_8 tree1_4 vsel0 tap8 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_9 tree1_4 vsel0 tap9 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_9 tree1_4 vsel0b tap9 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_10 tree1_5 vsel0b tap10 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_10 tree1_5 vsel0 tap10 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_11 tree1_5 vsel0 tap11 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_11 tree1_5 vsel0b tap11 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_12 tree1_6 vsel0b tap12 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_12 tree1_6 vsel0 tap12 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_13 tree1_6 vsel0 tap13 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_13 tree1_6 vsel0b tap13 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_14 tree1_7 vsel0b tap14 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_14 tree1_7 vsel0 tap14 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_15 tree1_7 vsel0 tap15 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_15 tree1_7 vsel0b tap15 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_16 tree1_8 vsel0b tap16 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_16 tree1_8 vsel0 tap16 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_17 tree1_8 vsel0 tap17 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_17 tree1_8 vsel0b tap17 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_18 tree1_9 vsel0b tap18 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_18 tree1_9 vsel0 tap18 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_19 tree1_9 vsel0 tap19 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_19 tree1_9 vsel0b tap19 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_20 tree1_10 vsel0b tap20 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_20 tree1_10 vsel0 tap20 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_21 tree1_10 vsel0 tap21 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_21 tree1_10 vsel0b tap21 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_22 tree1_11 vsel0b tap22 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_22 tree1_11 vsel0 tap22 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_23 tree1_11 vsel0 tap23 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_23 tree1_11 vsel0b tap23 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_24 tree1_12 vsel0b tap24 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_24 tree1_12 vsel0 tap24 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_25 tree1_12 vsel0 tap25 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_25 tree1_12 vsel0b tap25 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_26 tree1_13 vsel0b tap26 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_26 tree1_13 vsel0 tap26 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_27 tree1_13 vsel0 tap27 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_27 tree1_13 vsel0b tap27 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_28 tree1_14 vsel0b tap28 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_28 tree1_14 vsel0 tap28 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_29 tree1_14 vsel0 tap29 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_29 tree1_14 vsel0b tap29 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_30 tree1_15 vsel0b tap30 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_30 tree1_15 vsel0 tap30 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn0_31 tree1_15 vsel0 tap31 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np0_31 tree1_15 vsel0b tap31 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn1_0 tree2_0 vsel1b tree1_0 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np1_0 tree2_0 vsel1 tree1_0 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn1_1 tree2_0 vsel1 tree1_1 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np1_1 tree2_0 vsel1b tree1_1 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn1_2 tree2_1 vsel1b tree1_2 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np1_2 tree2_1 vsel1 tree1_2 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn1_3 tree2_1 vsel1 tree1_3 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np1_3 tree2_1 vsel1b tree1_3 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn1_4 tree2_2 vsel1b tree1_4 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np1_4 tree2_2 vsel1 tree1_4 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn1_5 tree2_2 vsel1 tree1_5 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np1_5 tree2_2 vsel1b tree1_5 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn1_6 tree2_3 vsel1b tree1_6 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np1_6 tree2_3 vsel1 tree1_6 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn1_7 tree2_3 vsel1 tree1_7 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np1_7 tree2_3 vsel1b tree1_7 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn1_8 tree2_4 vsel1b tree1_8 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np1_8 tree2_4 vsel1 tree1_8 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn1_9 tree2_4 vsel1 tree1_9 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np1_9 tree2_4 vsel1b tree1_9 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn1_10 tree2_5 vsel1b tree1_10 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np1_10 tree2_5 vsel1 tree1_10 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn1_11 tree2_5 vsel1 tree1_11 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np1_11 tree2_5 vsel1b tree1_11 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn1_12 tree2_6 vsel1b tree1_12 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np1_12 tree2_6 vsel1 tree1_12 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn1_13 tree2_6 vsel1 tree1_13 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np1_13 tree2_6 vsel1b tree1_13 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn1_14 tree2_7 vsel1b tree1_14 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np1_14 tree2_7 vsel1 tree1_14 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn1_15 tree2_7 vsel1 tree1_15 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np1_15 tree2_7 vsel1b tree1_15 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn2_0 tree3_0 vsel2b tree2_0 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np2_0 tree3_0 vsel2 tree2_0 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn2_1 tree3_0 vsel2 tree2_1 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np2_1 tree3_0 vsel2b tree2_1 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn2_2 tree3_1 vsel2b tree2_2 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np2_2 tree3_1 vsel2 tree2_2 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn2_3 tree3_1 vsel2 tree2_3 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np2_3 tree3_1 vsel2b tree2_3 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn2_4 tree3_2 vsel2b tree2_4 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np2_4 tree3_2 vsel2 tree2_4 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn2_5 tree3_2 vsel2 tree2_5 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np2_5 tree3_2 vsel2b tree2_5 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn2_6 tree3_3 vsel2b tree2_6 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np2_6 tree3_3 vsel2 tree2_6 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn2_7 tree3_3 vsel2 tree2_7 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np2_7 tree3_3 vsel2b tree2_7 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn3_0 tree4_0 vsel3b tree3_0 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np3_0 tree4_0 vsel3 tree3_0 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn3_1 tree4_0 vsel3 tree3_1 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np3_1 tree4_0 vsel3b tree3_1 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn3_2 tree4_1 vsel3b tree3_2 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np3_2 tree4_1 vsel3 tree3_2 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn3_3 tree4_1 vsel3 tree3_3 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np3_3 tree4_1 vsel3b tree3_3 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn4_0 vref vsel4b tree4_0 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np4_0 vref vsel4 tree4_0 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nn4_1 vref vsel4 tree4_1 vss nmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Np4_1 vref vsel4b tree4_1 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Cref vref vss {0.2p*cap_scale}

* vpre buffer
Nia ia vpre tail vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}   $ input pair works at tap 0, 0.24 V at ss_hot
Nib ib vref tail vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nla ia ia vdd vdd pmos_lvt nfin=12 delvtrand={mismatch*agauss(0, 25m/sqrt(12), 1)}     $ 5 uA, the output device's current density
Nlb ib ia vdd vdd pmos_lvt nfin=12 delvtrand={mismatch*agauss(0, 25m/sqrt(12), 1)}
Ntl1 tail vbn tl1 vss nmos_lvt nfin=24 delvtrand={mismatch*agauss(0, 25m/sqrt(24), 1)}
Ntl2 tl1 vbn vss vss nmos_lvt nfin=24 delvtrand={mismatch*agauss(0, 25m/sqrt(24), 1)}
Nsrc vpre ib vdd vdd pmos_lvt nfin=240 delvtrand={mismatch*agauss(0, 25m/sqrt(240), 1)}  $ lvt at the loads' current density, so no systematic offset. At 96 fins vpre was 3.3 mV off its target at ss_hot with R low
Nsnk1 vpre vbn snk1 vss nmos_lvt nfin=240 delvtrand={mismatch*agauss(0, 25m/sqrt(240), 1)} $ 100 uA, sinks 50 uA with margin
Nsnk2 snk1 vbn vss vss nmos_lvt nfin=240 delvtrand={mismatch*agauss(0, 25m/sqrt(240), 1)}
Nparkb ib en vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nparko vpre enb vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}   $ holds vpre and the filter at 0 while disabled
Cc ib vpre {1p*cap_scale}
Cpre vpre vss {2p*cap_scale}

* wiring
* the input ports reach only gates, and without wire cap the en edge stalls the solver
Cw_en en vss {wire_cap}
Cw_vsel0 vsel0 vss {wire_cap}
Cw_vsel1 vsel1 vss {wire_cap}
Cw_vsel2 vsel2 vss {wire_cap}
Cw_vsel3 vsel3 vss {wire_cap}
Cw_vsel4 vsel4 vss {wire_cap}
Cw_vbn vbn vss {wire_cap}
Cw_vbp vbp vss {wire_cap}
Cw_src src vss {wire_cap}
Cw_kick kick vss {wire_cap}
Cw_enb enb vss {wire_cap}
Cw_vref vref vss {wire_cap}
Cw_ia ia vss {wire_cap}
Cw_ib ib vss {wire_cap}
Cw_tail tail vss {wire_cap}
Cw_dio1 dio1 vss {wire_cap}
Cw_gm1 gm1 vss {wire_cap}
Cw_p11 p11 vss {wire_cap}
Cw_p21 p21 vss {wire_cap}
Cw_st1 st1 vss {wire_cap}
Cw_out1 out1 vss {wire_cap}
Cw_tl1 tl1 vss {wire_cap}
Cw_snk1 snk1 vss {wire_cap}
Cw_tap0 tap0 vss {wire_cap}
Cw_tap1 tap1 vss {wire_cap}
Cw_tap2 tap2 vss {wire_cap}
Cw_tap3 tap3 vss {wire_cap}
Cw_tap4 tap4 vss {wire_cap}
Cw_tap5 tap5 vss {wire_cap}
Cw_tap6 tap6 vss {wire_cap}
Cw_tap7 tap7 vss {wire_cap}
Cw_tap8 tap8 vss {wire_cap}
Cw_tap9 tap9 vss {wire_cap}
Cw_tap10 tap10 vss {wire_cap}
Cw_tap11 tap11 vss {wire_cap}
Cw_tap12 tap12 vss {wire_cap}
Cw_tap13 tap13 vss {wire_cap}
Cw_tap14 tap14 vss {wire_cap}
Cw_tap15 tap15 vss {wire_cap}
Cw_tap16 tap16 vss {wire_cap}
Cw_tap17 tap17 vss {wire_cap}
Cw_tap18 tap18 vss {wire_cap}
Cw_tap19 tap19 vss {wire_cap}
Cw_tap20 tap20 vss {wire_cap}
Cw_tap21 tap21 vss {wire_cap}
Cw_tap22 tap22 vss {wire_cap}
Cw_tap23 tap23 vss {wire_cap}
Cw_tap24 tap24 vss {wire_cap}
Cw_tap25 tap25 vss {wire_cap}
Cw_tap26 tap26 vss {wire_cap}
Cw_tap27 tap27 vss {wire_cap}
Cw_tap28 tap28 vss {wire_cap}
Cw_tap29 tap29 vss {wire_cap}
Cw_tap30 tap30 vss {wire_cap}
Cw_tap31 tap31 vss {wire_cap}
Cw_foot foot vss {wire_cap}
Cw_vsel0b vsel0b vss {wire_cap}
Cw_vsel1b vsel1b vss {wire_cap}
Cw_vsel2b vsel2b vss {wire_cap}
Cw_vsel3b vsel3b vss {wire_cap}
Cw_vsel4b vsel4b vss {wire_cap}
Cw_tree1_0 tree1_0 vss {wire_cap}
Cw_tree1_1 tree1_1 vss {wire_cap}
Cw_tree1_2 tree1_2 vss {wire_cap}
Cw_tree1_3 tree1_3 vss {wire_cap}
Cw_tree1_4 tree1_4 vss {wire_cap}
Cw_tree1_5 tree1_5 vss {wire_cap}
Cw_tree1_6 tree1_6 vss {wire_cap}
Cw_tree1_7 tree1_7 vss {wire_cap}
Cw_tree1_8 tree1_8 vss {wire_cap}
Cw_tree1_9 tree1_9 vss {wire_cap}
Cw_tree1_10 tree1_10 vss {wire_cap}
Cw_tree1_11 tree1_11 vss {wire_cap}
Cw_tree1_12 tree1_12 vss {wire_cap}
Cw_tree1_13 tree1_13 vss {wire_cap}
Cw_tree1_14 tree1_14 vss {wire_cap}
Cw_tree1_15 tree1_15 vss {wire_cap}
Cw_tree2_0 tree2_0 vss {wire_cap}
Cw_tree2_1 tree2_1 vss {wire_cap}
Cw_tree2_2 tree2_2 vss {wire_cap}
Cw_tree2_3 tree2_3 vss {wire_cap}
Cw_tree2_4 tree2_4 vss {wire_cap}
Cw_tree2_5 tree2_5 vss {wire_cap}
Cw_tree2_6 tree2_6 vss {wire_cap}
Cw_tree2_7 tree2_7 vss {wire_cap}
Cw_tree3_0 tree3_0 vss {wire_cap}
Cw_tree3_1 tree3_1 vss {wire_cap}
Cw_tree3_2 tree3_2 vss {wire_cap}
Cw_tree3_3 tree3_3 vss {wire_cap}
Cw_tree4_0 tree4_0 vss {wire_cap}
Cw_tree4_1 tree4_1 vss {wire_cap}
.ends tavlok_bias
