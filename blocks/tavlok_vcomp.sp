* tavlok_vcomp: clocked comparator of vctrl against vpre, two static preamplifiers, a StrongARM latch and an SR latch
.subckt tavlok_vcomp clk inp inn out en vdd vss mismatch=0

* bias
* Both mirrors run in weak inversion, so they take area for matching. Their ratio to the
* loads keeps every drop at a share of vdd less two gate voltages, whatever R does.
Nbp1 bp bp bp1 vdd pmos_lvt nfin=250 delvtrand={mismatch*agauss(0, 25m/sqrt(250), 1)}  $ 0.8 mV sigma, 3 % of the tail current
Nbp2 bp1 bp bp2 vdd pmos_lvt nfin=250 delvtrand={mismatch*agauss(0, 25m/sqrt(250), 1)}
Nbp3 bp2 bp bp3 vdd pmos_lvt nfin=250 delvtrand={mismatch*agauss(0, 25m/sqrt(250), 1)}
Nbp4 bp3 bp vdd vdd pmos_lvt nfin=250 delvtrand={mismatch*agauss(0, 25m/sqrt(250), 1)}
Rb bp bias_switch {880k*res_scale}  $ about 0.5 uA; a resistor, so that the load drops follow its ratio to R1 and R2
Nbn1 bn bn bn1 vss nmos_lvt nfin=250 delvtrand={mismatch*agauss(0, 25m/sqrt(250), 1)}
Nbn2 bn1 bn bn2 vss nmos_lvt nfin=250 delvtrand={mismatch*agauss(0, 25m/sqrt(250), 1)}
Nbn3 bn2 bn bn3 vss nmos_lvt nfin=250 delvtrand={mismatch*agauss(0, 25m/sqrt(250), 1)}
Nbn4 bn3 bn vss vss nmos_lvt nfin=250 delvtrand={mismatch*agauss(0, 25m/sqrt(250), 1)}

* first preamplifier
* The input pair stays biased through the whole clock period, so its gate charge does not move
* with clk and the loop filter sees no kick from it.
Nt11 t1 bp t11 vdd pmos_lvt nfin=1500 delvtrand={mismatch*agauss(0, 25m/sqrt(1500), 1)}  $ 6:1, about 3 uA
Nt12 t11 bp t12 vdd pmos_lvt nfin=1500 delvtrand={mismatch*agauss(0, 25m/sqrt(1500), 1)}
Nt13 t12 bp t13 vdd pmos_lvt nfin=1500 delvtrand={mismatch*agauss(0, 25m/sqrt(1500), 1)}
Nt14 t13 bp vdd vdd pmos_lvt nfin=1500 delvtrand={mismatch*agauss(0, 25m/sqrt(1500), 1)}
Nin1a a1 inp t1 vdd pmos_rvt nfin=16000 delvtrand={mismatch*agauss(0, 25m/sqrt(16000), 1)}  $ 0.1 nA a fin, gm/id 35, 0.2 mV sigma; rvt keeps t1 under vdd less 0.15 V at 0.45 V in
Nin1b b1 inn t1 vdd pmos_rvt nfin=16000 delvtrand={mismatch*agauss(0, 25m/sqrt(16000), 1)}
R1a a1 vss {70k*res_scale}           $ 0.11 V, gain about 4; a resistor load adds no threshold offset
R1b b1 vss {70k*res_scale}
C1a a1 vss {600f*cap_scale}         $ with C2a, holds the latch's kick at the input under 0.1 mV
C1b b1 vss {600f*cap_scale}

* second preamplifier
Nt21 t2 bn t21 vss nmos_lvt nfin=2000 delvtrand={mismatch*agauss(0, 25m/sqrt(2000), 1)}  $ 8:1, about 4 uA
Nt22 t21 bn t22 vss nmos_lvt nfin=2000 delvtrand={mismatch*agauss(0, 25m/sqrt(2000), 1)}
Nt23 t22 bn t23 vss nmos_lvt nfin=2000 delvtrand={mismatch*agauss(0, 25m/sqrt(2000), 1)}
Nt24 t23 bn vss vss nmos_lvt nfin=2000 delvtrand={mismatch*agauss(0, 25m/sqrt(2000), 1)}
Nin2a a2 a1 t2 vss nmos_slvt nfin=3200 delvtrand={mismatch*agauss(0, 25m/sqrt(3200), 1)}  $ slvt sits above its 0.15 V gate, so t2 has room; offset divided by the first gain
Nin2b b2 b1 t2 vss nmos_slvt nfin=3200 delvtrand={mismatch*agauss(0, 25m/sqrt(3200), 1)}
R2a vdd a2 {100k*res_scale}          $ 0.2 V, gain about 7
R2b vdd b2 {100k*res_scale}
C2a a2 vss {500f*cap_scale}         $ takes the latch's 1 fC tail kick at 2 mV; 55 ns with R2a
C2b b2 vss {500f*cap_scale}

* clock buffer
* The latch's tail pulls on its gate as it regenerates. Driven straight from the clk pin, that
* stalled the solver at the edge now and then (timestep too small at node clk), so the latch
* takes its own buffered clock.
Nckbp ckb clk vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nckbn ckb clk vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nckp ck ckb vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}
Nckn ck ckb vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}

* strongarm latch, precharged while clk is low
Ntail tl ck vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}
Nla xa a2 tl vss nmos_lvt nfin=64 delvtrand={mismatch*agauss(0, 25m/sqrt(64), 1)}  $ offset divided by both gains
Nlb xb b2 tl vss nmos_lvt nfin=64 delvtrand={mismatch*agauss(0, 25m/sqrt(64), 1)}
Nxna la lb xa vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}
Nxnb lb la xb vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}
Nxpa la lb vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}
Nxpb lb la vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}
Npla la ck vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nplb lb ck vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Npxa xa ck vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Npxb xb ck vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}

* first-edge flag
* armed is charged while clk is high and held on Carm. Before the first edge only the keeper, an
* off device that leaks more than the switch, holds it, so the operating point has armed low and
* out low without an initial condition. With clk held low armed decays through the keeper, and
* out reads low about 13 us (tt) or 1.7 us (ss_hot) after clk stops, until the next edge.
Narm armed ckb vdd vdd pmos_sram nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}  $ sram, the highest threshold, for the least leak; one device, since the node inside an off stack floats at ff_cold; 2 fins for 18 mV sigma
Nkeep armed vss vss vss nmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}  $ leaks 25 times the switch at ss_hot: armed at 1.4 mV, 20 mV with both devices 3 sigma adverse
Carm armed vss {30f*cap_scale}        $ the keeper takes armed from vdd to 0.64 V over the low half at ff, 100 C; charged 0.5 ns after the edge at ss_hot

* latch outputs
Nsap sa la vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}  $ equal loads on la and lb whatever the SR latch holds
Nsan sa la vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nrbp rb lb vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nrbn rb lb vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}

* nor sr latch, set by sa when inp is above inn, cleared while armed is low
Narmbp armb armed vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}
Narmbn armb armed vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}
Nqp1 qp rb vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 25m/sqrt(4), 1)}
Nqp2 q qn qp vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 25m/sqrt(4), 1)}
Nqn1 q rb vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nqn2 q qn vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nclr q armb vss vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 25m/sqrt(4), 1)}  $ beats the pull-up, so the operating point has one solution
Nqnp1 qnp sa vdd vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 25m/sqrt(4), 1)}
Nqnp2 qn q qnp vdd pmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 25m/sqrt(4), 1)}
Nqnn1 qn sa vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nqnn2 qn q vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}

* output
Nop out qn vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Non out qn vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}

* enable
* With en low, Rb is opened and both mirror gates go to their rails, so the reference and both
* preamplifiers carry no current, and the flag is discharged, so out falls while clk is held low.
* These devices come last so that the mismatch seeds give the devices above the same draws as before.
Nenbp en_b en vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}
Nenbn en_b en vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}
Nbsw bias_switch en bn vss nmos_lvt nfin=4 delvtrand={mismatch*agauss(0, 25m/sqrt(4), 1)}  $ bn sits near 0.15 V, so 4 fins drop about 1 mV
Nbpoff bp en vdd vdd pmos_sram nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}  $ sram, so its leak is lost in the 0.5 uA reference
Nbnoff bn en_b vss vss nmos_sram nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}
Narmoff armed en_b vss vss nmos_sram nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}  $ sram, to leak far less than the keeper beside it

* wiring
Cw_clk clk vss {wire_cap}
Cw_ck ck vss {wire_cap}
Cw_bp bp vss {wire_cap}
Cw_bn bn vss {wire_cap}
Cw_t1 t1 vss {wire_cap}
Cw_a1 a1 vss {wire_cap}
Cw_b1 b1 vss {wire_cap}
Cw_t2 t2 vss {wire_cap}
Cw_a2 a2 vss {wire_cap}
Cw_b2 b2 vss {wire_cap}
Cw_tl tl vss {wire_cap}
Cw_xa xa vss {wire_cap}
Cw_xb xb vss {wire_cap}
Cw_la la vss {wire_cap}
Cw_lb lb vss {wire_cap}
Cw_sa sa vss {wire_cap}
Cw_rb rb vss {wire_cap}
Cw_armb armb vss {wire_cap}
Cw_q q vss {wire_cap}
Cw_qn qn vss {wire_cap}
Cw_qp qp vss {wire_cap}
Cw_qnp qnp vss {wire_cap}
Cw_ckb ckb vss {wire_cap}
Cw_armed armed vss {wire_cap}
Cw_bp1 bp1 vss {wire_cap}
Cw_bp2 bp2 vss {wire_cap}
Cw_bp3 bp3 vss {wire_cap}
Cw_bn1 bn1 vss {wire_cap}
Cw_bn2 bn2 vss {wire_cap}
Cw_bn3 bn3 vss {wire_cap}
Cw_t11 t11 vss {wire_cap}
Cw_t12 t12 vss {wire_cap}
Cw_t13 t13 vss {wire_cap}
Cw_t21 t21 vss {wire_cap}
Cw_t22 t22 vss {wire_cap}
Cw_t23 t23 vss {wire_cap}
Cw_en_b en_b vss {wire_cap}
Cw_bias_switch bias_switch vss {wire_cap}
.ends tavlok_vcomp
