* tavlok_ring: four-stage pseudo-differential current-starved ring with a 4-bit capacitor bank
.subckt tavlok_ring vctrl band0 band1 band2 band3 outp outn vdd vss

* starving current
Nvi0 vbp vctrl vi1 vss nmos_slvt nfin=6             $ slvt, no degeneration: its falling gm/id flattens kv
Nvi1 vi1 vctrl vss vss nmos_slvt nfin=6
Rfix vbp vss {10k*res_scale}                          $ fixed share, most of the current at 0.25 V
Ndio0 vbp vbp dio1 vdd pmos_lvt nfin=36
Ndio1 dio1 vbp vdd vdd pmos_lvt nfin=36
Nsrc vtop vbp vdd vdd pmos_lvt nfin=100               $ single length for headroom: vtop nears 0.6 V in band 15
Cdec vtop vss {20f*cap_scale}

* main path
Nmp1n0 p2 p1 mp1n vss nmos_slvt nfin=24             $ slvt at two lengths: band 15 still passes 5.7 GHz at 0.45 V
Nmp1n1 mp1n p1 vss vss nmos_slvt nfin=24
Nmp1p0 p2 p1 mp1p vdd pmos_slvt nfin=24
Nmp1p1 mp1p p1 vtop vdd pmos_slvt nfin=24
Nmp2n0 p3 p2 mp2n vss nmos_slvt nfin=24
Nmp2n1 mp2n p2 vss vss nmos_slvt nfin=24
Nmp2p0 p3 p2 mp2p vdd pmos_slvt nfin=24
Nmp2p1 mp2p p2 vtop vdd pmos_slvt nfin=24
Nmp3n0 outp p3 mp3n vss nmos_slvt nfin=24
Nmp3n1 mp3n p3 vss vss nmos_slvt nfin=24
Nmp3p0 outp p3 mp3p vdd pmos_slvt nfin=24
Nmp3p1 mp3p p3 vtop vdd pmos_slvt nfin=24
Nmp4n0 n1 outp mp4n vss nmos_slvt nfin=24
Nmp4n1 mp4n outp vss vss nmos_slvt nfin=24
Nmp4p0 n1 outp mp4p vdd pmos_slvt nfin=24
Nmp4p1 mp4p outp vtop vdd pmos_slvt nfin=24
Nmn1n0 n2 n1 mn1n vss nmos_slvt nfin=24
Nmn1n1 mn1n n1 vss vss nmos_slvt nfin=24
Nmn1p0 n2 n1 mn1p vdd pmos_slvt nfin=24
Nmn1p1 mn1p n1 vtop vdd pmos_slvt nfin=24
Nmn2n0 n3 n2 mn2n vss nmos_slvt nfin=24
Nmn2n1 mn2n n2 vss vss nmos_slvt nfin=24
Nmn2p0 n3 n2 mn2p vdd pmos_slvt nfin=24
Nmn2p1 mn2p n2 vtop vdd pmos_slvt nfin=24
Nmn3n0 outn n3 mn3n vss nmos_slvt nfin=24
Nmn3n1 mn3n n3 vss vss nmos_slvt nfin=24
Nmn3p0 outn n3 mn3p vdd pmos_slvt nfin=24
Nmn3p1 mn3p n3 vtop vdd pmos_slvt nfin=24
Nmn4n0 p1 outn mn4n vss nmos_slvt nfin=24
Nmn4n1 mn4n outn vss vss nmos_slvt nfin=24
Nmn4p0 p1 outn mn4p vdd pmos_slvt nfin=24
Nmn4p1 mn4p outn vtop vdd pmos_slvt nfin=24

* cross-coupling
Ncp1n0 n1 p1 cp1n vss nmos_slvt nfin=18             $ 3/4 of the main path, from vtop: breaks the common-mode latch, never holds its own
Ncp1n1 cp1n p1 vss vss nmos_slvt nfin=18
Ncp1p0 n1 p1 cp1p vdd pmos_slvt nfin=18
Ncp1p1 cp1p p1 vtop vdd pmos_slvt nfin=18
Ncn1n0 p1 n1 cn1n vss nmos_slvt nfin=18
Ncn1n1 cn1n n1 vss vss nmos_slvt nfin=18
Ncn1p0 p1 n1 cn1p vdd pmos_slvt nfin=18
Ncn1p1 cn1p n1 vtop vdd pmos_slvt nfin=18
Ncp2n0 n2 p2 cp2n vss nmos_slvt nfin=18
Ncp2n1 cp2n p2 vss vss nmos_slvt nfin=18
Ncp2p0 n2 p2 cp2p vdd pmos_slvt nfin=18
Ncp2p1 cp2p p2 vtop vdd pmos_slvt nfin=18
Ncn2n0 p2 n2 cn2n vss nmos_slvt nfin=18
Ncn2n1 cn2n n2 vss vss nmos_slvt nfin=18
Ncn2p0 p2 n2 cn2p vdd pmos_slvt nfin=18
Ncn2p1 cn2p n2 vtop vdd pmos_slvt nfin=18
Ncp3n0 n3 p3 cp3n vss nmos_slvt nfin=18
Ncp3n1 cp3n p3 vss vss nmos_slvt nfin=18
Ncp3p0 n3 p3 cp3p vdd pmos_slvt nfin=18
Ncp3p1 cp3p p3 vtop vdd pmos_slvt nfin=18
Ncn3n0 p3 n3 cn3n vss nmos_slvt nfin=18
Ncn3n1 cn3n n3 vss vss nmos_slvt nfin=18
Ncn3p0 p3 n3 cn3p vdd pmos_slvt nfin=18
Ncn3p1 cn3p n3 vtop vdd pmos_slvt nfin=18
Ncp4n0 outn outp cp4n vss nmos_slvt nfin=18
Ncp4n1 cp4n outp vss vss nmos_slvt nfin=18
Ncp4p0 outn outp cp4p vdd pmos_slvt nfin=18
Ncp4p1 cp4p outp vtop vdd pmos_slvt nfin=18
Ncn4n0 outp outn cn4n vss nmos_slvt nfin=18
Ncn4n1 cn4n outn vss vss nmos_slvt nfin=18
Ncn4p0 outp outn cn4p vdd pmos_slvt nfin=18
Ncn4p1 cn4p outn vtop vdd pmos_slvt nfin=18

* band bank, a bit low switches its capacitor in
Cbp10 p1 bp10 {2.4f*cap_scale}                $ ratio near 4 at fixed Vctrl keeps the top step under 20 %
Nswp10 bp10 band0 vdd vdd pmos_lvt nfin=4
Cbp11 p1 bp11 {4.8f*cap_scale}
Nswp11 bp11 band1 vdd vdd pmos_lvt nfin=8
Cbp12 p1 bp12 {9.6f*cap_scale}
Nswp12 bp12 band2 vdd vdd pmos_lvt nfin=16
Cbp13 p1 bp13 {19.2f*cap_scale}
Nswp13 bp13 band3 vdd vdd pmos_lvt nfin=32
Cbp20 p2 bp20 {2.4f*cap_scale}
Nswp20 bp20 band0 vdd vdd pmos_lvt nfin=4
Cbp21 p2 bp21 {4.8f*cap_scale}
Nswp21 bp21 band1 vdd vdd pmos_lvt nfin=8
Cbp22 p2 bp22 {9.6f*cap_scale}
Nswp22 bp22 band2 vdd vdd pmos_lvt nfin=16
Cbp23 p2 bp23 {19.2f*cap_scale}
Nswp23 bp23 band3 vdd vdd pmos_lvt nfin=32
Cbp30 p3 bp30 {2.4f*cap_scale}
Nswp30 bp30 band0 vdd vdd pmos_lvt nfin=4
Cbp31 p3 bp31 {4.8f*cap_scale}
Nswp31 bp31 band1 vdd vdd pmos_lvt nfin=8
Cbp32 p3 bp32 {9.6f*cap_scale}
Nswp32 bp32 band2 vdd vdd pmos_lvt nfin=16
Cbp33 p3 bp33 {19.2f*cap_scale}
Nswp33 bp33 band3 vdd vdd pmos_lvt nfin=32
Cbp40 outp bp40 {2.4f*cap_scale}
Nswp40 bp40 band0 vdd vdd pmos_lvt nfin=4
Cbp41 outp bp41 {4.8f*cap_scale}
Nswp41 bp41 band1 vdd vdd pmos_lvt nfin=8
Cbp42 outp bp42 {9.6f*cap_scale}
Nswp42 bp42 band2 vdd vdd pmos_lvt nfin=16
Cbp43 outp bp43 {19.2f*cap_scale}
Nswp43 bp43 band3 vdd vdd pmos_lvt nfin=32
Cbn10 n1 bn10 {2.4f*cap_scale}
Nswn10 bn10 band0 vdd vdd pmos_lvt nfin=4
Cbn11 n1 bn11 {4.8f*cap_scale}
Nswn11 bn11 band1 vdd vdd pmos_lvt nfin=8
Cbn12 n1 bn12 {9.6f*cap_scale}
Nswn12 bn12 band2 vdd vdd pmos_lvt nfin=16
Cbn13 n1 bn13 {19.2f*cap_scale}
Nswn13 bn13 band3 vdd vdd pmos_lvt nfin=32
Cbn20 n2 bn20 {2.4f*cap_scale}
Nswn20 bn20 band0 vdd vdd pmos_lvt nfin=4
Cbn21 n2 bn21 {4.8f*cap_scale}
Nswn21 bn21 band1 vdd vdd pmos_lvt nfin=8
Cbn22 n2 bn22 {9.6f*cap_scale}
Nswn22 bn22 band2 vdd vdd pmos_lvt nfin=16
Cbn23 n2 bn23 {19.2f*cap_scale}
Nswn23 bn23 band3 vdd vdd pmos_lvt nfin=32
Cbn30 n3 bn30 {2.4f*cap_scale}
Nswn30 bn30 band0 vdd vdd pmos_lvt nfin=4
Cbn31 n3 bn31 {4.8f*cap_scale}
Nswn31 bn31 band1 vdd vdd pmos_lvt nfin=8
Cbn32 n3 bn32 {9.6f*cap_scale}
Nswn32 bn32 band2 vdd vdd pmos_lvt nfin=16
Cbn33 n3 bn33 {19.2f*cap_scale}
Nswn33 bn33 band3 vdd vdd pmos_lvt nfin=32
Cbn40 outn bn40 {2.4f*cap_scale}
Nswn40 bn40 band0 vdd vdd pmos_lvt nfin=4
Cbn41 outn bn41 {4.8f*cap_scale}
Nswn41 bn41 band1 vdd vdd pmos_lvt nfin=8
Cbn42 outn bn42 {9.6f*cap_scale}
Nswn42 bn42 band2 vdd vdd pmos_lvt nfin=16
Cbn43 outn bn43 {19.2f*cap_scale}
Nswn43 bn43 band3 vdd vdd pmos_lvt nfin=32

* wiring
Cwvbp vbp vss {wire_cap}
Cwvtop vtop vss {wire_cap}
Cwp1 p1 vss {wire_cap}
Cwp2 p2 vss {wire_cap}
Cwp3 p3 vss {wire_cap}
Cwoutp outp vss {wire_cap}
Cwn1 n1 vss {wire_cap}
Cwn2 n2 vss {wire_cap}
Cwn3 n3 vss {wire_cap}
Cwoutn outn vss {wire_cap}
Cwbp10 bp10 vss {wire_cap}
Cwbp11 bp11 vss {wire_cap}
Cwbp12 bp12 vss {wire_cap}
Cwbp13 bp13 vss {wire_cap}
Cwbp20 bp20 vss {wire_cap}
Cwbp21 bp21 vss {wire_cap}
Cwbp22 bp22 vss {wire_cap}
Cwbp23 bp23 vss {wire_cap}
Cwbp30 bp30 vss {wire_cap}
Cwbp31 bp31 vss {wire_cap}
Cwbp32 bp32 vss {wire_cap}
Cwbp33 bp33 vss {wire_cap}
Cwbp40 bp40 vss {wire_cap}
Cwbp41 bp41 vss {wire_cap}
Cwbp42 bp42 vss {wire_cap}
Cwbp43 bp43 vss {wire_cap}
Cwbn10 bn10 vss {wire_cap}
Cwbn11 bn11 vss {wire_cap}
Cwbn12 bn12 vss {wire_cap}
Cwbn13 bn13 vss {wire_cap}
Cwbn20 bn20 vss {wire_cap}
Cwbn21 bn21 vss {wire_cap}
Cwbn22 bn22 vss {wire_cap}
Cwbn23 bn23 vss {wire_cap}
Cwbn30 bn30 vss {wire_cap}
Cwbn31 bn31 vss {wire_cap}
Cwbn32 bn32 vss {wire_cap}
Cwbn33 bn33 vss {wire_cap}
Cwbn40 bn40 vss {wire_cap}
Cwbn41 bn41 vss {wire_cap}
Cwbn42 bn42 vss {wire_cap}
Cwbn43 bn43 vss {wire_cap}
.ends
