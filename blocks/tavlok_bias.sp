* tavlok_bias: constant-gm reference with start-up, and the buffered vpre preset taps
.subckt tavlok_bias en vsel0 vsel1 ibias vpre vdd vss mismatch=0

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

* preset taps
Rt1 vdd tap43 {27k*res_scale}
Rt2 tap43 tap35 {8k*res_scale}
Rt3 tap35 tap27 {8k*res_scale}
Rt4 tap27 vss {27k*res_scale}
Ct43 tap43 vss {0.2p*cap_scale}
Ct35 tap35 vss {0.2p*cap_scale}
Ct27 tap27 vss {0.2p*cap_scale}

* tap select
Nsel0bp vsel0b vsel0 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nsel0bn vsel0b vsel0 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nsel1bp vsel1b vsel1 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nsel1bn vsel1b vsel1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nlowpa lowm vsel1 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nlowpb low vsel0 lowm vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nlowna low vsel1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nlownb low vsel0 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nmidpa midm vsel1 vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nmidpb mid vsel0b midm vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nmidna mid vsel1 vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nmidnb mid vsel0b vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nlowbp lowb low vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nlowbn lowb low vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nmidbp midb mid vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nmidbn midb mid vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nntap27 vref low tap27 vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nptap27 vref lowb tap27 vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nntap35 vref mid tap35 vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nptap35 vref midb tap35 vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nntap43 vref vsel1 tap43 vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nptap43 vref vsel1b tap43 vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Cref vref vss {0.2p*cap_scale}

* vpre buffer
Nia ia vpre tail vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}   $ input pair works at the 0.27 V tap
Nib ib vref tail vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nla ia ia vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 25m/sqrt(4), 1)}
Nlb ib ia vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 25m/sqrt(4), 1)}
Ntl1 tail vbn tl1 vss nmos_lvt nfin=24 delvtrand={mismatch*agauss(0, 25m/sqrt(24), 1)}
Ntl2 tl1 vbn vss vss nmos_lvt nfin=24 delvtrand={mismatch*agauss(0, 25m/sqrt(24), 1)}
Nsrc vpre ib vdd vdd pmos_lvt nfin=96 delvtrand={mismatch*agauss(0, 25m/sqrt(96), 1)}    $ lvt at the loads' current density, so no systematic offset; 48 fins pulled ib low enough to put the input pair in triode at the 0.43 V tap at ss with R low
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
Cw_vbn vbn vss {wire_cap}
Cw_vbp vbp vss {wire_cap}
Cw_src src vss {wire_cap}
Cw_kick kick vss {wire_cap}
Cw_enb enb vss {wire_cap}
Cw_vsel0b vsel0b vss {wire_cap}
Cw_vsel1b vsel1b vss {wire_cap}
Cw_low low vss {wire_cap}
Cw_mid mid vss {wire_cap}
Cw_lowb lowb vss {wire_cap}
Cw_midb midb vss {wire_cap}
Cw_tap27 tap27 vss {wire_cap}
Cw_tap35 tap35 vss {wire_cap}
Cw_tap43 tap43 vss {wire_cap}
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
Cw_lowm lowm vss {wire_cap}
Cw_midm midm vss {wire_cap}
Cw_tl1 tl1 vss {wire_cap}
Cw_snk1 snk1 vss {wire_cap}
.ends tavlok_bias
