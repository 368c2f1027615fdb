* tavlok_divp: static divide by P = 4 to 8, code p = P - 4
.subckt tavlok_divp ck p0 p1 p2 rst_n fb vdd vss

* clock and reset
Nn1 ckb ck vss vss nmos_lvt nfin=2
Np2 ckb ck vdd vdd pmos_lvt nfin=2
Nn3 rst rst_n vss vss nmos_lvt nfin=2
Np4 rst rst_n vdd vdd pmos_lvt nfin=2

* load value p + 3, with p2 high forcing 7
Nn5 p0b p0 vss vss nmos_lvt nfin=1
Np6 p0b p0 vdd vdd pmos_lvt nfin=1
Nn7 p1b p1 vss vss nmos_lvt nfin=1
Np8 p1b p1 vdd vdd pmos_lvt nfin=1
Nn9 p2b p2 vss vss nmos_lvt nfin=1
Np10 p2b p2 vdd vdd pmos_lvt nfin=1
Nn11 load0 p0 l0x vss nmos_lvt nfin=2
Nn12 l0x p2b vss vss nmos_lvt nfin=2
Np13 load0 p0 vdd vdd pmos_lvt nfin=1
Np14 load0 p2b vdd vdd pmos_lvt nfin=1
Nn15 x01 p0 p1 vss nmos_lvt nfin=1
Np16 x01 p0b p1 vdd pmos_lvt nfin=1
Nn17 x01 p0b p1b vss nmos_lvt nfin=1
Np18 x01 p0 p1b vdd pmos_lvt nfin=1
Nn19 load1b x01 vss vss nmos_lvt nfin=1
Nn20 load1b p2 vss vss nmos_lvt nfin=1
Np21 load1b x01 l1x vdd pmos_lvt nfin=2
Np22 l1x p2 vdd vdd pmos_lvt nfin=2
Nn23 load1 load1b vss vss nmos_lvt nfin=1
Np24 load1 load1b vdd vdd pmos_lvt nfin=1
Nn25 load2b p0 vss vss nmos_lvt nfin=1
Nn26 load2b p1 vss vss nmos_lvt nfin=1
Nn27 load2b p2 vss vss nmos_lvt nfin=1
Np28 load2b p0 l2x vdd pmos_lvt nfin=3
Np29 l2x p1 l2y vdd pmos_lvt nfin=3
Np30 l2y p2 vdd vdd pmos_lvt nfin=3
Nn31 load2 load2b vss vss nmos_lvt nfin=1
Np32 load2 load2b vdd vdd pmos_lvt nfin=1

* state, counting down from P - 1
Nn33 f0m ckb d0 vss nmos_lvt nfin=1
Np34 f0m ck d0 vdd pmos_lvt nfin=1
Nn35 f0mb f0m f0n1x vss nmos_lvt nfin=2
Nn36 f0n1x rst_n vss vss nmos_lvt nfin=2
Np37 f0mb f0m vdd vdd pmos_lvt nfin=1
Np38 f0mb rst_n vdd vdd pmos_lvt nfin=1
Nn39 f0ka f0mb vss vss nmos_lvt nfin=1
Np40 f0ka f0mb vdd vdd pmos_lvt nfin=1
Nn41 f0m ck f0ka vss nmos_lvt nfin=1
Np42 f0m ckb f0ka vdd pmos_lvt nfin=1
Nn43 f0s ck f0mb vss nmos_lvt nfin=1
Np44 f0s ckb f0mb vdd pmos_lvt nfin=1
Nn45 s0 f0s vss vss nmos_lvt nfin=1
Nn46 s0 rst vss vss nmos_lvt nfin=1
Np47 s0 f0s f0n2x vdd pmos_lvt nfin=2
Np48 f0n2x rst vdd vdd pmos_lvt nfin=2
Nn49 f0ks s0 vss vss nmos_lvt nfin=1
Np50 f0ks s0 vdd vdd pmos_lvt nfin=1
Nn51 f0s ckb f0ks vss nmos_lvt nfin=1
Np52 f0s ck f0ks vdd pmos_lvt nfin=1
Nn53 f1m ckb d1 vss nmos_lvt nfin=1
Np54 f1m ck d1 vdd pmos_lvt nfin=1
Nn55 f1mb f1m f1n1x vss nmos_lvt nfin=2
Nn56 f1n1x rst_n vss vss nmos_lvt nfin=2
Np57 f1mb f1m vdd vdd pmos_lvt nfin=1
Np58 f1mb rst_n vdd vdd pmos_lvt nfin=1
Nn59 f1ka f1mb vss vss nmos_lvt nfin=1
Np60 f1ka f1mb vdd vdd pmos_lvt nfin=1
Nn61 f1m ck f1ka vss nmos_lvt nfin=1
Np62 f1m ckb f1ka vdd pmos_lvt nfin=1
Nn63 f1s ck f1mb vss nmos_lvt nfin=1
Np64 f1s ckb f1mb vdd pmos_lvt nfin=1
Nn65 s1 f1s vss vss nmos_lvt nfin=1
Nn66 s1 rst vss vss nmos_lvt nfin=1
Np67 s1 f1s f1n2x vdd pmos_lvt nfin=2
Np68 f1n2x rst vdd vdd pmos_lvt nfin=2
Nn69 f1ks s1 vss vss nmos_lvt nfin=1
Np70 f1ks s1 vdd vdd pmos_lvt nfin=1
Nn71 f1s ckb f1ks vss nmos_lvt nfin=1
Np72 f1s ck f1ks vdd pmos_lvt nfin=1
Nn73 f2m ckb d2 vss nmos_lvt nfin=1
Np74 f2m ck d2 vdd pmos_lvt nfin=1
Nn75 f2mb f2m f2n1x vss nmos_lvt nfin=2
Nn76 f2n1x rst_n vss vss nmos_lvt nfin=2
Np77 f2mb f2m vdd vdd pmos_lvt nfin=1
Np78 f2mb rst_n vdd vdd pmos_lvt nfin=1
Nn79 f2ka f2mb vss vss nmos_lvt nfin=1
Np80 f2ka f2mb vdd vdd pmos_lvt nfin=1
Nn81 f2m ck f2ka vss nmos_lvt nfin=1
Np82 f2m ckb f2ka vdd pmos_lvt nfin=1
Nn83 f2s ck f2mb vss nmos_lvt nfin=1
Np84 f2s ckb f2mb vdd pmos_lvt nfin=1
Nn85 s2 f2s vss vss nmos_lvt nfin=1
Nn86 s2 rst vss vss nmos_lvt nfin=1
Np87 s2 f2s f2n2x vdd pmos_lvt nfin=2
Np88 f2n2x rst vdd vdd pmos_lvt nfin=2
Nn89 f2ks s2 vss vss nmos_lvt nfin=1
Np90 f2ks s2 vdd vdd pmos_lvt nfin=1
Nn91 f2s ckb f2ks vss nmos_lvt nfin=1
Np92 f2s ck f2ks vdd pmos_lvt nfin=1
Nn93 s0b s0 vss vss nmos_lvt nfin=1
Np94 s0b s0 vdd vdd pmos_lvt nfin=1
Nn95 s1b s1 vss vss nmos_lvt nfin=1
Np96 s1b s1 vdd vdd pmos_lvt nfin=1
Nn97 s2b s2 vss vss nmos_lvt nfin=1
Np98 s2b s2 vdd vdd pmos_lvt nfin=1

* decrement and terminal count
Nn99 dec1 s1 s0 vss nmos_lvt nfin=1
Np100 dec1 s1b s0 vdd pmos_lvt nfin=1
Nn101 dec1 s1b s0b vss nmos_lvt nfin=1
Np102 dec1 s1 s0b vdd pmos_lvt nfin=1
Nn103 low01 s0 vss vss nmos_lvt nfin=1
Nn104 low01 s1 vss vss nmos_lvt nfin=1
Np105 low01 s0 b01x vdd pmos_lvt nfin=2
Np106 b01x s1 vdd vdd pmos_lvt nfin=2
Nn107 low01b low01 vss vss nmos_lvt nfin=1
Np108 low01b low01 vdd vdd pmos_lvt nfin=1
Nn109 dec2 s2 low01b vss nmos_lvt nfin=1
Np110 dec2 s2b low01b vdd pmos_lvt nfin=1
Nn111 dec2 s2b low01 vss nmos_lvt nfin=1
Np112 dec2 s2 low01 vdd pmos_lvt nfin=1
Nn113 tc s0 vss vss nmos_lvt nfin=1
Nn114 tc s1 vss vss nmos_lvt nfin=1
Nn115 tc s2 vss vss nmos_lvt nfin=1
Np116 tc s0 tcx vdd pmos_lvt nfin=3
Np117 tcx s1 tcy vdd pmos_lvt nfin=3
Np118 tcy s2 vdd vdd pmos_lvt nfin=3
Nn119 tcb tc vss vss nmos_lvt nfin=1
Np120 tcb tc vdd vdd pmos_lvt nfin=1

* reload at the terminal count
Nn121 d0 tcb s0b vss nmos_lvt nfin=1
Np122 d0 tc s0b vdd pmos_lvt nfin=1
Nn123 d0 tc load0 vss nmos_lvt nfin=1
Np124 d0 tcb load0 vdd pmos_lvt nfin=1
Nn125 d1 tcb dec1 vss nmos_lvt nfin=1
Np126 d1 tc dec1 vdd pmos_lvt nfin=1
Nn127 d1 tc load1 vss nmos_lvt nfin=1
Np128 d1 tcb load1 vdd pmos_lvt nfin=1
Nn129 d2 tcb dec2 vss nmos_lvt nfin=1
Np130 d2 tc dec2 vdd pmos_lvt nfin=1
Nn131 d2 tc load2 vss nmos_lvt nfin=1
Np132 d2 tcb load2 vdd pmos_lvt nfin=1

* feedback clock, retimed on ck
Nn133 f3m ckb tc vss nmos_lvt nfin=1
Np134 f3m ck tc vdd pmos_lvt nfin=1
Nn135 f3mb f3m f3n1x vss nmos_lvt nfin=2
Nn136 f3n1x rst_n vss vss nmos_lvt nfin=2
Np137 f3mb f3m vdd vdd pmos_lvt nfin=1
Np138 f3mb rst_n vdd vdd pmos_lvt nfin=1
Nn139 f3ka f3mb vss vss nmos_lvt nfin=1
Np140 f3ka f3mb vdd vdd pmos_lvt nfin=1
Nn141 f3m ck f3ka vss nmos_lvt nfin=1
Np142 f3m ckb f3ka vdd pmos_lvt nfin=1
Nn143 f3s ck f3mb vss nmos_lvt nfin=1
Np144 f3s ckb f3mb vdd pmos_lvt nfin=1
Nn145 fbq f3s vss vss nmos_lvt nfin=1
Nn146 fbq rst vss vss nmos_lvt nfin=1
Np147 fbq f3s f3n2x vdd pmos_lvt nfin=2
Np148 f3n2x rst vdd vdd pmos_lvt nfin=2
Nn149 f3ks fbq vss vss nmos_lvt nfin=1
Np150 f3ks fbq vdd vdd pmos_lvt nfin=1
Nn151 f3s ckb f3ks vss nmos_lvt nfin=1
Np152 f3s ck f3ks vdd pmos_lvt nfin=1
Nn153 fbb fbq vss vss nmos_lvt nfin=2
Np154 fbb fbq vdd vdd pmos_lvt nfin=2
Nn155 fb fbb vss vss nmos_lvt nfin=4        $ drives the pfd and its wire
Np156 fb fbb vdd vdd pmos_lvt nfin=4

* wiring
Cw1 b01x vss {wire_cap}
Cw2 ckb vss {wire_cap}
Cw3 d0 vss {wire_cap}
Cw4 d1 vss {wire_cap}
Cw5 d2 vss {wire_cap}
Cw6 dec1 vss {wire_cap}
Cw7 dec2 vss {wire_cap}
Cw8 f0ka vss {wire_cap}
Cw9 f0ks vss {wire_cap}
Cw10 f0m vss {wire_cap}
Cw11 f0mb vss {wire_cap}
Cw12 f0n1x vss {wire_cap}
Cw13 f0n2x vss {wire_cap}
Cw14 f0s vss {wire_cap}
Cw15 f1ka vss {wire_cap}
Cw16 f1ks vss {wire_cap}
Cw17 f1m vss {wire_cap}
Cw18 f1mb vss {wire_cap}
Cw19 f1n1x vss {wire_cap}
Cw20 f1n2x vss {wire_cap}
Cw21 f1s vss {wire_cap}
Cw22 f2ka vss {wire_cap}
Cw23 f2ks vss {wire_cap}
Cw24 f2m vss {wire_cap}
Cw25 f2mb vss {wire_cap}
Cw26 f2n1x vss {wire_cap}
Cw27 f2n2x vss {wire_cap}
Cw28 f2s vss {wire_cap}
Cw29 f3ka vss {wire_cap}
Cw30 f3ks vss {wire_cap}
Cw31 f3m vss {wire_cap}
Cw32 f3mb vss {wire_cap}
Cw33 f3n1x vss {wire_cap}
Cw34 f3n2x vss {wire_cap}
Cw35 f3s vss {wire_cap}
Cw36 fbb vss {wire_cap}
Cw37 fbq vss {wire_cap}
Cw38 l0x vss {wire_cap}
Cw39 l1x vss {wire_cap}
Cw40 l2x vss {wire_cap}
Cw41 l2y vss {wire_cap}
Cw42 load0 vss {wire_cap}
Cw43 load1 vss {wire_cap}
Cw44 load1b vss {wire_cap}
Cw45 load2 vss {wire_cap}
Cw46 load2b vss {wire_cap}
Cw47 low01 vss {wire_cap}
Cw48 low01b vss {wire_cap}
Cw49 p0b vss {wire_cap}
Cw50 p1b vss {wire_cap}
Cw51 p2b vss {wire_cap}
Cw52 rst vss {wire_cap}
Cw53 s0 vss {wire_cap}
Cw54 s0b vss {wire_cap}
Cw55 s1 vss {wire_cap}
Cw56 s1b vss {wire_cap}
Cw57 s2 vss {wire_cap}
Cw58 s2b vss {wire_cap}
Cw59 tc vss {wire_cap}
Cw60 tcb vss {wire_cap}
Cw61 tcx vss {wire_cap}
Cw62 tcy vss {wire_cap}
Cw63 x01 vss {wire_cap}
.ends
