* tavlok_ring: four-stage pseudo-differential current-starved ring with a 4-bit capacitor bank
.subckt tavlok_ring vctrl band0 band1 band2 band3 outp outn vdd vss

* control current
Nvi0 vbp vctrl vi1 vss nmos_slvt nfin=45
Nvi1 vi1 vctrl vi2 vss nmos_slvt nfin=45
Rvi vi2 vss {505*res_scale}                         $ degeneration keeps the gain linear and the drain current off vdd

* fixed current, a threshold over Rref
Nref0 fix ref ref1 vss nmos_slvt nfin=2             $ its falling Vgs offsets the V-to-I's rise with temperature
Nref1 ref1 ref vss vss nmos_slvt nfin=2
Rref ref vss {12k*res_scale}
Nfol0 vbf fix fol1 vss nmos_slvt nfin=32
Nfol1 fol1 fix ref vss nmos_slvt nfin=32
Nfeed0 feed1 vbf vdd vdd pmos_slvt nfin=4           $ a quarter of the fixed diode: sets the temperature balance
Nfeed1 feed2 vbf feed1 vdd pmos_slvt nfin=4
Nfeed2 fix vcas feed2 vdd pmos_slvt nfin=4
Rstart vdd fix {1meg*res_scale}                     $ start-up; 2 MOhm lost the operating point at ss, 0 C, and less lets the supply in

* cascode bias
Ncas0 vcasd ref cas1 vss nmos_slvt nfin=2
Ncas1 cas1 ref vss vss nmos_slvt nfin=2
Rcas vcasd vss {400k*res_scale}                     $ keeps vcas below vdd before the loop has started
Ncasp0 casp vcasd vdd vdd pmos_lvt nfin=2
Ncasp1 vcasd vcasd casp vdd pmos_lvt nfin=2
Rcasf vcasd vcas {1meg*res_scale}                   $ filter: the cascode gates otherwise pass the reference's noise to vtop
Ccasf vdd vcas {4p*cap_scale}

* fixed share, its own source with a filtered gate
Nfd0 fd1 vbf vdd vdd pmos_slvt nfin=16
Nfd1 fd2 vbf fd1 vdd pmos_slvt nfin=16
Nfd2 vbf vcas fd2 vdd pmos_slvt nfin=16
Rfil vbf vfil {800k*res_scale}                      $ 40 kHz with Cfil: removes the reference's noise
Cfil vdd vfil {5p*cap_scale}                        $ to vdd; only Rfil and gate leakage discharge it, for sleep
Nfs0 fs1 vfil vdd vdd pmos_slvt nfin=259            $ 1:16, weak inversion for headroom at 0.665 V
Nfs1 fs2 vfil fs1 vdd pmos_slvt nfin=259
Nfs2 vtop vcas fs2 vdd pmos_slvt nfin=259           $ cascode as wide as the source, so the stack keeps its drain voltage

* V-to-I mirror, 1:2
Ndio0 dio1 vbp vdd vdd pmos_slvt nfin=106            $ fewer fins lower the noise but take the V-to-I's headroom at 0.665 V
Ndio1 dio2 vbp dio1 vdd pmos_slvt nfin=106
Ndio2 vbp vcas dio2 vdd pmos_slvt nfin=106
Nsrc0 src1 vbp vdd vdd pmos_slvt nfin=212
Nsrc1 src2 vbp src1 vdd pmos_slvt nfin=212
Nsrc2 vtop vcas src2 vdd pmos_slvt nfin=212
Cdec vtop vss {460f*cap_scale}

* main path
Nmp1n p2 p1 vss vss nmos_slvt nfin=55   $ single length: vtop must stay near 0.4 V for the source's headroom at 0.665 V
Nmp1p p2 p1 vtop vdd pmos_slvt nfin=55
Nmp2n p3 p2 vss vss nmos_slvt nfin=55
Nmp2p p3 p2 vtop vdd pmos_slvt nfin=55
Nmp3n outp p3 vss vss nmos_slvt nfin=55
Nmp3p outp p3 vtop vdd pmos_slvt nfin=55
Nmp4n n1 outp vss vss nmos_slvt nfin=55
Nmp4p n1 outp vtop vdd pmos_slvt nfin=55
Nmn1n n2 n1 vss vss nmos_slvt nfin=55
Nmn1p n2 n1 vtop vdd pmos_slvt nfin=55
Nmn2n n3 n2 vss vss nmos_slvt nfin=55
Nmn2p n3 n2 vtop vdd pmos_slvt nfin=55
Nmn3n outn n3 vss vss nmos_slvt nfin=55
Nmn3p outn n3 vtop vdd pmos_slvt nfin=55
Nmn4n p1 outn vss vss nmos_slvt nfin=55
Nmn4p p1 outn vtop vdd pmos_slvt nfin=55

* cross-coupling
Ncp1n n1 p1 vss vss nmos_slvt nfin=41   $ 3/4 of the main path: breaks the common-mode latch, never holds its own
Ncp1p n1 p1 vtop vdd pmos_slvt nfin=41
Ncn1n p1 n1 vss vss nmos_slvt nfin=41
Ncn1p p1 n1 vtop vdd pmos_slvt nfin=41
Ncp2n n2 p2 vss vss nmos_slvt nfin=41
Ncp2p n2 p2 vtop vdd pmos_slvt nfin=41
Ncn2n p2 n2 vss vss nmos_slvt nfin=41
Ncn2p p2 n2 vtop vdd pmos_slvt nfin=41
Ncp3n n3 p3 vss vss nmos_slvt nfin=41
Ncp3p n3 p3 vtop vdd pmos_slvt nfin=41
Ncn3n p3 n3 vss vss nmos_slvt nfin=41
Ncn3p p3 n3 vtop vdd pmos_slvt nfin=41
Ncp4n outn outp vss vss nmos_slvt nfin=41
Ncp4p outn outp vtop vdd pmos_slvt nfin=41
Ncn4n outp outn vss vss nmos_slvt nfin=41
Ncn4p outp outn vtop vdd pmos_slvt nfin=41

* fixed load
Cfixp1 p1 vss {16.5f*cap_scale}   $ without it the single-length ring spans a ratio near 8 across the bank
Cfixp2 p2 vss {16.5f*cap_scale}
Cfixp3 p3 vss {16.5f*cap_scale}
Cfixoutp outp vss {16.5f*cap_scale}
Cfixn1 n1 vss {16.5f*cap_scale}
Cfixn2 n2 vss {16.5f*cap_scale}
Cfixn3 n3 vss {16.5f*cap_scale}
Cfixoutn outn vss {16.5f*cap_scale}

* band bank, a bit low switches its capacitor in
Cbp10 p1 bp10 {6.4f*cap_scale}
Nswp10 bp10 band0 vdd vdd pmos_lvt nfin=10
Cbp11 p1 bp11 {12.8f*cap_scale}
Nswp11 bp11 band1 vdd vdd pmos_lvt nfin=20
Cbp12 p1 bp12 {25.6f*cap_scale}
Nswp12 bp12 band2 vdd vdd pmos_lvt nfin=39
Cbp13 p1 bp13 {51.2f*cap_scale}
Nswp13 bp13 band3 vdd vdd pmos_lvt nfin=78
Cbp20 p2 bp20 {6.4f*cap_scale}
Nswp20 bp20 band0 vdd vdd pmos_lvt nfin=10
Cbp21 p2 bp21 {12.8f*cap_scale}
Nswp21 bp21 band1 vdd vdd pmos_lvt nfin=20
Cbp22 p2 bp22 {25.6f*cap_scale}
Nswp22 bp22 band2 vdd vdd pmos_lvt nfin=39
Cbp23 p2 bp23 {51.2f*cap_scale}
Nswp23 bp23 band3 vdd vdd pmos_lvt nfin=78
Cbp30 p3 bp30 {6.4f*cap_scale}
Nswp30 bp30 band0 vdd vdd pmos_lvt nfin=10
Cbp31 p3 bp31 {12.8f*cap_scale}
Nswp31 bp31 band1 vdd vdd pmos_lvt nfin=20
Cbp32 p3 bp32 {25.6f*cap_scale}
Nswp32 bp32 band2 vdd vdd pmos_lvt nfin=39
Cbp33 p3 bp33 {51.2f*cap_scale}
Nswp33 bp33 band3 vdd vdd pmos_lvt nfin=78
Cbp40 outp bp40 {6.4f*cap_scale}
Nswp40 bp40 band0 vdd vdd pmos_lvt nfin=10
Cbp41 outp bp41 {12.8f*cap_scale}
Nswp41 bp41 band1 vdd vdd pmos_lvt nfin=20
Cbp42 outp bp42 {25.6f*cap_scale}
Nswp42 bp42 band2 vdd vdd pmos_lvt nfin=39
Cbp43 outp bp43 {51.2f*cap_scale}
Nswp43 bp43 band3 vdd vdd pmos_lvt nfin=78
Cbn10 n1 bn10 {6.4f*cap_scale}
Nswn10 bn10 band0 vdd vdd pmos_lvt nfin=10
Cbn11 n1 bn11 {12.8f*cap_scale}
Nswn11 bn11 band1 vdd vdd pmos_lvt nfin=20
Cbn12 n1 bn12 {25.6f*cap_scale}
Nswn12 bn12 band2 vdd vdd pmos_lvt nfin=39
Cbn13 n1 bn13 {51.2f*cap_scale}
Nswn13 bn13 band3 vdd vdd pmos_lvt nfin=78
Cbn20 n2 bn20 {6.4f*cap_scale}
Nswn20 bn20 band0 vdd vdd pmos_lvt nfin=10
Cbn21 n2 bn21 {12.8f*cap_scale}
Nswn21 bn21 band1 vdd vdd pmos_lvt nfin=20
Cbn22 n2 bn22 {25.6f*cap_scale}
Nswn22 bn22 band2 vdd vdd pmos_lvt nfin=39
Cbn23 n2 bn23 {51.2f*cap_scale}
Nswn23 bn23 band3 vdd vdd pmos_lvt nfin=78
Cbn30 n3 bn30 {6.4f*cap_scale}
Nswn30 bn30 band0 vdd vdd pmos_lvt nfin=10
Cbn31 n3 bn31 {12.8f*cap_scale}
Nswn31 bn31 band1 vdd vdd pmos_lvt nfin=20
Cbn32 n3 bn32 {25.6f*cap_scale}
Nswn32 bn32 band2 vdd vdd pmos_lvt nfin=39
Cbn33 n3 bn33 {51.2f*cap_scale}
Nswn33 bn33 band3 vdd vdd pmos_lvt nfin=78
Cbn40 outn bn40 {6.4f*cap_scale}
Nswn40 bn40 band0 vdd vdd pmos_lvt nfin=10
Cbn41 outn bn41 {12.8f*cap_scale}
Nswn41 bn41 band1 vdd vdd pmos_lvt nfin=20
Cbn42 outn bn42 {25.6f*cap_scale}
Nswn42 bn42 band2 vdd vdd pmos_lvt nfin=39
Cbn43 outn bn43 {51.2f*cap_scale}
Nswn43 bn43 band3 vdd vdd pmos_lvt nfin=78

* wiring
Cwvi1 vi1 vss {wire_cap}
Cwvi2 vi2 vss {wire_cap}
Cwref ref vss {wire_cap}
Cwref1 ref1 vss {wire_cap}
Cwfix fix vss {wire_cap}
Cwfol1 fol1 vss {wire_cap}
Cwfeed1 feed1 vss {wire_cap}
Cwfeed2 feed2 vss {wire_cap}
Cwvcasd vcasd vss {wire_cap}
Cwvcas vcas vss {wire_cap}
Cwvbf vbf vss {wire_cap}
Cwvfil vfil vss {wire_cap}
Cwfd1 fd1 vss {wire_cap}
Cwfd2 fd2 vss {wire_cap}
Cwfs1 fs1 vss {wire_cap}
Cwfs2 fs2 vss {wire_cap}
Cwcas1 cas1 vss {wire_cap}
Cwcasp casp vss {wire_cap}
Cwvbp vbp vss {wire_cap}
Cwdio1 dio1 vss {wire_cap}
Cwdio2 dio2 vss {wire_cap}
Cwsrc1 src1 vss {wire_cap}
Cwsrc2 src2 vss {wire_cap}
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
