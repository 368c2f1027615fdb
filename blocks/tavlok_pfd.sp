* tavlok_pfd: tristate phase-frequency detector with pulse-width flags
.subckt tavlok_pfd ref fb park up upb dn dnb up_wide dn_wide vdd vss

* up flip-flop, d tied high
Nupcbn upckb ref vss vss nmos_lvt nfin=1
Nupcbp upckb ref vdd vdd pmos_lvt nfin=1
Nupm1 upa ref vdd vdd pmos_lvt nfin=2            $ master loads a one while ref is low
Nupm2n upmb upa upm2s vss nmos_lvt nfin=2
Nupm2n2 upm2s rstb vss vss nmos_lvt nfin=2
Nupm2p upmb upa vdd vdd pmos_lvt nfin=2
Nupm2p2 upmb rstb vdd vdd pmos_lvt nfin=2
Nupk1n upka upmb vss vss nmos_lvt nfin=1           $ weak keeper
Nupk1p upka upmb vdd vdd pmos_lvt nfin=1
Nupt2n upa ref upka vss nmos_lvt nfin=1
Nupt2p upa upckb upka vdd pmos_lvt nfin=1
Nupt3n ups ref upmb vss nmos_lvt nfin=2
Nupt3p ups upckb upmb vdd pmos_lvt nfin=2
Nups1n upq ups vss vss nmos_lvt nfin=2
Nups1n2 upq rst vss vss nmos_lvt nfin=6          $ clear and output devices wide, so wire is a small share of the reset loop
Nups1p upq ups ups1m vdd pmos_lvt nfin=4            $ series pmos of the nor, twice the fins
Nups1p2 ups1m rst vdd vdd pmos_lvt nfin=12
Nupk2n upks upq vss vss nmos_lvt nfin=1
Nupk2p upks upq vdd vdd pmos_lvt nfin=1
Nupt4n ups upckb upks vss nmos_lvt nfin=1
Nupt4p ups ref upks vdd pmos_lvt nfin=1
Nupo1n upb upq vss vss nmos_lvt nfin=6
Nupo1p upb upq vdd vdd pmos_lvt nfin=6
Nupo2n up upb vss vss nmos_lvt nfin=6
Nupo2p up upb vdd vdd pmos_lvt nfin=6

* dn flip-flop, d tied high
Ndncbn dnckb fb vss vss nmos_lvt nfin=1
Ndncbp dnckb fb vdd vdd pmos_lvt nfin=1
Ndnm1 dna fb vdd vdd pmos_lvt nfin=2            $ master loads a one while fb is low
Ndnm2n dnmb dna dnm2s vss nmos_lvt nfin=2
Ndnm2n2 dnm2s rstb vss vss nmos_lvt nfin=2
Ndnm2p dnmb dna vdd vdd pmos_lvt nfin=2
Ndnm2p2 dnmb rstb vdd vdd pmos_lvt nfin=2
Ndnk1n dnka dnmb vss vss nmos_lvt nfin=1           $ weak keeper
Ndnk1p dnka dnmb vdd vdd pmos_lvt nfin=1
Ndnt2n dna fb dnka vss nmos_lvt nfin=1
Ndnt2p dna dnckb dnka vdd pmos_lvt nfin=1
Ndnt3n dns fb dnmb vss nmos_lvt nfin=2
Ndnt3p dns dnckb dnmb vdd pmos_lvt nfin=2
Ndns1n dnq dns vss vss nmos_lvt nfin=2
Ndns1n2 dnq rst vss vss nmos_lvt nfin=6
Ndns1p dnq dns dns1m vdd pmos_lvt nfin=4            $ series pmos of the nor, twice the fins
Ndns1p2 dns1m rst vdd vdd pmos_lvt nfin=12
Ndnk2n dnks dnq vss vss nmos_lvt nfin=1
Ndnk2p dnks dnq vdd vdd pmos_lvt nfin=1
Ndnt4n dns dnckb dnks vss nmos_lvt nfin=1
Ndnt4p dns fb dnks vdd pmos_lvt nfin=1
Ndno1n dnb dnq vss vss nmos_lvt nfin=6
Ndno1p dnb dnq vdd vdd pmos_lvt nfin=6
Ndno2n dn dnb vss vss nmos_lvt nfin=6
Ndno2p dn dnb vdd vdd pmos_lvt nfin=6

* reset: both set, delayed, or park
Nan both up an vss nmos_lvt nfin=6
Nan2 an dn vss vss nmos_lvt nfin=6
Nap both up vdd vdd pmos_lvt nfin=3
Nap2 both dn vdd vdd pmos_lvt nfin=3
Nd3n d3 both vss vss nmos_lvt nfin=2
Nd3p d3 both vdd vdd pmos_lvt nfin=2
Nrn rstb d3 vss vss nmos_lvt nfin=22             $ the d3 gates are the reset delay's load; gate load spreads less over the corners than wire
Nrn2 rstb park vss vss nmos_lvt nfin=2
Nrp rstb d3 rp vdd pmos_lvt nfin=44
Nrp2 rp park vdd vdd pmos_lvt nfin=8
Nrin rst rstb vss vss nmos_lvt nfin=12
Nrip rst rstb vdd vdd pmos_lvt nfin=12

* up_wide: up delayed by four inverters, sampled as up falls
Nupw1n upw1 up vss vss nmos_lvt nfin=1
Nupw1p upw1 up vdd vdd pmos_lvt nfin=1
Cupw1 upw1 vss {1f*cap_scale}                       $ lengthens the flag delay of the four stages
Nupw2n upw2 upw1 vss vss nmos_lvt nfin=1
Nupw2p upw2 upw1 vdd vdd pmos_lvt nfin=1
Cupw2 upw2 vss {1f*cap_scale}
Nupw3n upw3 upw2 vss vss nmos_lvt nfin=1
Nupw3p upw3 upw2 vdd vdd pmos_lvt nfin=1
Cupw3 upw3 vss {1f*cap_scale}
Nupw4n upw4 upw3 vss vss nmos_lvt nfin=1
Nupw4p upw4 upw3 vdd vdd pmos_lvt nfin=1
Nupf1n upfa up upw4 vss nmos_lvt nfin=1
Nupf1p upfa upb upw4 vdd pmos_lvt nfin=1
Nupf2n upfm upfa vss vss nmos_lvt nfin=1
Nupf2p upfm upfa vdd vdd pmos_lvt nfin=1
Nupf3n upfk upfm vss vss nmos_lvt nfin=1
Nupf3p upfk upfm vdd vdd pmos_lvt nfin=1
Nupf4n upfa upb upfk vss nmos_lvt nfin=1
Nupf4p upfa up upfk vdd pmos_lvt nfin=1
Nupf5n upfs upb upfm vss nmos_lvt nfin=1
Nupf5p upfs up upfm vdd pmos_lvt nfin=1
Nupf6n up_wide upfs vss vss nmos_lvt nfin=1
Nupf6p up_wide upfs vdd vdd pmos_lvt nfin=1
Nupf7n upfr up_wide vss vss nmos_lvt nfin=1
Nupf7p upfr up_wide vdd vdd pmos_lvt nfin=1
Nupf8n upfs up upfr vss nmos_lvt nfin=1
Nupf8p upfs upb upfr vdd pmos_lvt nfin=1

* dn_wide: dn delayed by four inverters, sampled as dn falls
Ndnw1n dnw1 dn vss vss nmos_lvt nfin=1
Ndnw1p dnw1 dn vdd vdd pmos_lvt nfin=1
Cdnw1 dnw1 vss {1f*cap_scale}                       $ lengthens the flag delay of the four stages
Ndnw2n dnw2 dnw1 vss vss nmos_lvt nfin=1
Ndnw2p dnw2 dnw1 vdd vdd pmos_lvt nfin=1
Cdnw2 dnw2 vss {1f*cap_scale}
Ndnw3n dnw3 dnw2 vss vss nmos_lvt nfin=1
Ndnw3p dnw3 dnw2 vdd vdd pmos_lvt nfin=1
Cdnw3 dnw3 vss {1f*cap_scale}
Ndnw4n dnw4 dnw3 vss vss nmos_lvt nfin=1
Ndnw4p dnw4 dnw3 vdd vdd pmos_lvt nfin=1
Ndnf1n dnfa dn dnw4 vss nmos_lvt nfin=1
Ndnf1p dnfa dnb dnw4 vdd pmos_lvt nfin=1
Ndnf2n dnfm dnfa vss vss nmos_lvt nfin=1
Ndnf2p dnfm dnfa vdd vdd pmos_lvt nfin=1
Ndnf3n dnfk dnfm vss vss nmos_lvt nfin=1
Ndnf3p dnfk dnfm vdd vdd pmos_lvt nfin=1
Ndnf4n dnfa dnb dnfk vss nmos_lvt nfin=1
Ndnf4p dnfa dn dnfk vdd pmos_lvt nfin=1
Ndnf5n dnfs dnb dnfm vss nmos_lvt nfin=1
Ndnf5p dnfs dn dnfm vdd pmos_lvt nfin=1
Ndnf6n dn_wide dnfs vss vss nmos_lvt nfin=1
Ndnf6p dn_wide dnfs vdd vdd pmos_lvt nfin=1
Ndnf7n dnfr dn_wide vss vss nmos_lvt nfin=1
Ndnf7p dnfr dn_wide vdd vdd pmos_lvt nfin=1
Ndnf8n dnfs dn dnfr vss nmos_lvt nfin=1
Ndnf8p dnfs dnb dnfr vdd pmos_lvt nfin=1

* wiring
Cw1 an vss {wire_cap}
Cw2 both vss {wire_cap}
Cw5 d3 vss {wire_cap}
Cw6 dna vss {wire_cap}
Cw7 dnckb vss {wire_cap}
Cw8 dnfa vss {wire_cap}
Cw9 dnfk vss {wire_cap}
Cw10 dnfm vss {wire_cap}
Cw11 dnfr vss {wire_cap}
Cw12 dnfs vss {wire_cap}
Cw13 dnka vss {wire_cap}
Cw14 dnks vss {wire_cap}
Cw15 dnm2s vss {wire_cap}
Cw16 dnmb vss {wire_cap}
Cw17 dnq vss {wire_cap}
Cw18 dns vss {wire_cap}
Cw19 dns1m vss {wire_cap}
Cw20 dnw1 vss {wire_cap}
Cw21 dnw2 vss {wire_cap}
Cw22 dnw3 vss {wire_cap}
Cw23 dnw4 vss {wire_cap}
Cw24 rp vss {wire_cap}
Cw25 rst vss {wire_cap}
Cw26 rstb vss {wire_cap}
Cw27 upa vss {wire_cap}
Cw28 upckb vss {wire_cap}
Cw29 upfa vss {wire_cap}
Cw30 upfk vss {wire_cap}
Cw31 upfm vss {wire_cap}
Cw32 upfr vss {wire_cap}
Cw33 upfs vss {wire_cap}
Cw34 upka vss {wire_cap}
Cw35 upks vss {wire_cap}
Cw36 upm2s vss {wire_cap}
Cw37 upmb vss {wire_cap}
Cw38 upq vss {wire_cap}
Cw39 ups vss {wire_cap}
Cw40 ups1m vss {wire_cap}
Cw41 upw1 vss {wire_cap}
Cw42 upw2 vss {wire_cap}
Cw43 upw3 vss {wire_cap}
Cw44 upw4 vss {wire_cap}
Cw45 up vss {wire_cap}
Cw46 dn vss {wire_cap}
.ends
