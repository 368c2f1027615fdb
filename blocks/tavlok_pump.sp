* tavlok_pump: current-steering charge pump, up source tracked by a replica held at v(c1)
.subckt tavlok_pump up upb dn dnb out c1 ibias vdd vss mismatch=0

* reference chain
Nref01 ibias ibias ref1 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)} $ area of the mirror, 1:5 by length
Nref02 ref1 ibias ref2 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref03 ref2 ibias ref3 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref04 ref3 ibias ref4 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref05 ref4 ibias ref5 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref06 ref5 ibias ref6 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref07 ref6 ibias ref7 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref08 ref7 ibias ref8 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref09 ref8 ibias ref9 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref10 ref9 ibias ref10 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref11 ref10 ibias ref11 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref12 ref11 ibias ref12 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref13 ref12 ibias ref13 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref14 ref13 ibias ref14 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref15 ref14 ibias ref15 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref16 ref15 ibias ref16 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref17 ref16 ibias ref17 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref18 ref17 ibias ref18 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref19 ref18 ibias ref19 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref20 ref19 ibias ref20 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref21 ref20 ibias ref21 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref22 ref21 ibias ref22 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref23 ref22 ibias ref23 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref24 ref23 ibias ref24 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref25 ref24 ibias ref25 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref26 ref25 ibias ref26 vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nref27 ref26 ibias vdd vdd pmos_slvt nfin=58 delvtrand={mismatch*agauss(0, 25m/sqrt(58), 1)}
Nmir01 vbn ibias mir1 vdd pmos_slvt nfin=130 delvtrand={mismatch*agauss(0, 25m/sqrt(130), 1)} $ sets the down current; the up sources take theirs from the replica loop
Nmir02 mir1 ibias mir2 vdd pmos_slvt nfin=130 delvtrand={mismatch*agauss(0, 25m/sqrt(130), 1)}
Nmir03 mir2 ibias mir3 vdd pmos_slvt nfin=130 delvtrand={mismatch*agauss(0, 25m/sqrt(130), 1)}
Nmir04 mir3 ibias mir4 vdd pmos_slvt nfin=130 delvtrand={mismatch*agauss(0, 25m/sqrt(130), 1)}
Nmir05 mir4 ibias mir5 vdd pmos_slvt nfin=130 delvtrand={mismatch*agauss(0, 25m/sqrt(130), 1)}
Nmir06 mir5 ibias mir6 vdd pmos_slvt nfin=130 delvtrand={mismatch*agauss(0, 25m/sqrt(130), 1)}
Nmir07 mir6 ibias mir7 vdd pmos_slvt nfin=130 delvtrand={mismatch*agauss(0, 25m/sqrt(130), 1)}
Nmir08 mir7 ibias mir8 vdd pmos_slvt nfin=130 delvtrand={mismatch*agauss(0, 25m/sqrt(130), 1)}
Nmir09 mir8 ibias mir9 vdd pmos_slvt nfin=130 delvtrand={mismatch*agauss(0, 25m/sqrt(130), 1)}
Nmir10 mir9 ibias mir10 vdd pmos_slvt nfin=130 delvtrand={mismatch*agauss(0, 25m/sqrt(130), 1)}
Nmir11 mir10 ibias mir11 vdd pmos_slvt nfin=130 delvtrand={mismatch*agauss(0, 25m/sqrt(130), 1)}
Nmir12 mir11 ibias vdd vdd pmos_slvt nfin=130 delvtrand={mismatch*agauss(0, 25m/sqrt(130), 1)}
Nbn01 vbn vbn bn1 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)} $ copy of the down source
Nbn02 bn1 vbn bn2 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn03 bn2 vbn bn3 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn04 bn3 vbn bn4 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn05 bn4 vbn bn5 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn06 bn5 vbn bn6 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn07 bn6 vbn bn7 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn08 bn7 vbn bn8 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn09 bn8 vbn bn9 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn10 bn9 vbn bn10 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn11 bn10 vbn bn11 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn12 bn11 vbn bn12 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn13 bn12 vbn bn13 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn14 bn13 vbn bn14 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn15 bn14 vbn bn15 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn16 bn15 vbn bn16 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn17 bn16 vbn bn17 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn18 bn17 vbn bn18 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn19 bn18 vbn bn19 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nbn20 bn19 vbn vss vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Cbp0 ibias vdd {1p*cap_scale}
Cbn vbn vss {1p*cap_scale}

* sources and steering pairs
Nup01 sup vbp up1 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)} $ W/L of 12 x 182 keeps vbp off the amplifier's floor at ss with R low; 15 x 228 for matching, sigma(di/i) 0.56 %
Nup02 up1 vbp up2 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nup03 up2 vbp up3 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nup04 up3 vbp up4 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nup05 up4 vbp up5 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nup06 up5 vbp up6 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nup07 up6 vbp up7 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nup08 up7 vbp up8 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nup09 up8 vbp up9 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nup10 up9 vbp up10 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nup11 up10 vbp up11 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nup12 up11 vbp up12 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nup13 up12 vbp up13 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nup14 up13 vbp up14 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nup15 up14 vbp vdd vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nupo out gup sup vdd pmos_lvt nfin=32 delvtrand={mismatch*agauss(0, 25m/sqrt(32), 1)}    $ near weak inversion, so the 0.4 V swing cuts the off side
Nupd dummy gupb sup vdd pmos_lvt nfin=32 delvtrand={mismatch*agauss(0, 25m/sqrt(32), 1)}
Ndn01 sdn vbn dn1 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)} $ 20 x 125 for matching, at the W/L of 16 x 100 so vbn stays put; sigma(di/i) 0.59 %
Ndn02 dn1 vbn dn2 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn03 dn2 vbn dn3 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn04 dn3 vbn dn4 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn05 dn4 vbn dn5 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn06 dn5 vbn dn6 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn07 dn6 vbn dn7 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn08 dn7 vbn dn8 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn09 dn8 vbn dn9 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn10 dn9 vbn dn10 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn11 dn10 vbn dn11 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn12 dn11 vbn dn12 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn13 dn12 vbn dn13 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn14 dn13 vbn dn14 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn15 dn14 vbn dn15 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn16 dn15 vbn dn16 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn17 dn16 vbn dn17 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn18 dn17 vbn dn18 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn19 dn18 vbn dn19 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndn20 dn19 vbn vss vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Ndno out gdn sdn vss nmos_lvt nfin=32 delvtrand={mismatch*agauss(0, 25m/sqrt(32), 1)}
Ndnd dummy gdnb sdn vss nmos_lvt nfin=32 delvtrand={mismatch*agauss(0, 25m/sqrt(32), 1)}

* replica branch held at v(c1)
* the replica's off switches drain into the dummy, so it loses the same leakage as the pump
Nrp01 srp vbp rp1 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nrp02 rp1 vbp rp2 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nrp03 rp2 vbp rp3 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nrp04 rp3 vbp rp4 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nrp05 rp4 vbp rp5 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nrp06 rp5 vbp rp6 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nrp07 rp6 vbp rp7 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nrp08 rp7 vbp rp8 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nrp09 rp8 vbp rp9 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nrp10 rp9 vbp rp10 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nrp11 rp10 vbp rp11 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nrp12 rp11 vbp rp12 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nrp13 rp12 vbp rp13 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nrp14 rp13 vbp rp14 vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nrp15 rp14 vbp vdd vdd pmos_slvt nfin=228 delvtrand={mismatch*agauss(0, 25m/sqrt(228), 1)}
Nrpo rep vpl srp vdd pmos_lvt nfin=32 delvtrand={mismatch*agauss(0, 25m/sqrt(32), 1)}
Nrpd dummy vph srp vdd pmos_lvt nfin=32 delvtrand={mismatch*agauss(0, 25m/sqrt(32), 1)}
Nrn01 srn vbn rn1 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn02 rn1 vbn rn2 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn03 rn2 vbn rn3 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn04 rn3 vbn rn4 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn05 rn4 vbn rn5 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn06 rn5 vbn rn6 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn07 rn6 vbn rn7 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn08 rn7 vbn rn8 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn09 rn8 vbn rn9 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn10 rn9 vbn rn10 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn11 rn10 vbn rn11 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn12 rn11 vbn rn12 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn13 rn12 vbn rn13 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn14 rn13 vbn rn14 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn15 rn14 vbn rn15 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn16 rn15 vbn rn16 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn17 rn16 vbn rn17 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn18 rn17 vbn rn18 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn19 rn18 vbn rn19 vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrn20 rn19 vbn vss vss nmos_lvt nfin=125 delvtrand={mismatch*agauss(0, 25m/sqrt(125), 1)}
Nrno rep vnh srn vss nmos_lvt nfin=32 delvtrand={mismatch*agauss(0, 25m/sqrt(32), 1)}
Nrnd dummy vnl srn vss nmos_lvt nfin=32 delvtrand={mismatch*agauss(0, 25m/sqrt(32), 1)}

* replica amplifier
Nra1 ra rep ra1 vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}  $ input pair works down to v(c1) = 0.25 V; 8 x 16 fins keeps the W/L of 4 x 8 on four times the area
Nra2 ra1 rep ra2 vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nra3 ra2 rep ra3 vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nra4 ra3 rep ra4 vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nra5 ra4 rep ra5 vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nra6 ra5 rep ra6 vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nra7 ra6 rep ra7 vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nra8 ra7 rep rt vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nrb1 vbp c1 rb1 vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nrb2 rb1 c1 rb2 vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nrb3 rb2 c1 rb3 vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nrb4 rb3 c1 rb4 vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nrb5 rb4 c1 rb5 vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nrb6 rb5 c1 rb6 vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nrb7 rb6 c1 rb7 vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nrb8 rb7 c1 rt vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Nrla1 ra ra la1 vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}  $ 4 x 8 fins at the W/L of one 2-fin device, so the loads' share of the offset falls fourfold
Nrla2 la1 ra la2 vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}
Nrla3 la2 ra la3 vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}
Nrla4 la3 ra vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}
Nrlb1 vbp ra lb1 vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}
Nrlb2 lb1 ra lb2 vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}
Nrlb3 lb2 ra lb3 vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}
Nrlb4 lb3 ra vdd vdd pmos_lvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}
Nrt rt vbn vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}
Cm vbp rep {0.5p*cap_scale}              $ miller, splits the vbp and rep poles

* dummy buffer
Nda da dummy dt vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}    $ input pair works down to v(c1) = 0.25 V
Ndb db c1 dt vss nmos_slvt nfin=16 delvtrand={mismatch*agauss(0, 25m/sqrt(16), 1)}
Ndla da da vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Ndlb db da vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Ndt dt vbn vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}
Ndo dummy db vdd vdd pmos_slvt nfin=64 delvtrand={mismatch*agauss(0, 25m/sqrt(64), 1)}   $ sources 150 uA at ss_hot
Nds dummy vbn vss vss nmos_lvt nfin=12 delvtrand={mismatch*agauss(0, 25m/sqrt(12), 1)}   $ 100 uA, above the 50 uA the dummy must sink
Cc db dummy {0.3p*cap_scale}
Cdum dummy vss {1p*cap_scale}

* limited-swing rails
* the switch gates swing about 0.4 V and stop 0.11 to 0.17 V inside the rails, so an on switch
* stays near saturation and shields its source from v(out)
Npr01 vph ibias pr1 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Npr02 pr1 ibias pr2 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Npr03 pr2 ibias pr3 vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Npr04 pr3 ibias vdd vdd pmos_slvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Nph1 vph vph ph1 vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}      $ rvt pair, so the off level clears sup at Vctrl 0.45 V
Nph2 ph1 vph vpl vss nmos_rvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}
Npl vpl vpl vss vss nmos_slvt nfin=9 delvtrand={mismatch*agauss(0, 25m/sqrt(9), 1)}      $ about 0.15 V, the up switch on level
Nnh vnh vnh vdd vdd pmos_slvt nfin=8 delvtrand={mismatch*agauss(0, 25m/sqrt(8), 1)}      $ about vdd - 0.15 V, the down switch on level
Nnl1 vnl vnl nl1 vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}      $ rvt pair, so the off level stays under sdn at Vctrl 0.25 V
Nnl2 nl1 vnl vnh vdd pmos_rvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}
Nnr01 vnl vbn nr1 vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}
Nnr02 nr1 vbn nr2 vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}
Nnr03 nr2 vbn nr3 vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}
Nnr04 nr3 vbn vss vss nmos_lvt nfin=1 delvtrand={mismatch*agauss(0, 25m/sqrt(1), 1)}
Cph vph vss {0.2p*cap_scale}
Cpl vpl vss {0.2p*cap_scale}
Cnh vnh vss {0.2p*cap_scale}
Cnl vnl vss {0.2p*cap_scale}

* switch drivers
* Both pairs turn their dummy switch off before the output switch turns on, and the source
* node's charge from that gap reaches out on both sides. The down pair takes an inverter of dn
* for this, so dnb is left unused.
Ndnlp dnl dn vdd vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Ndnln dnl dn vss vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Ngupp gup up vph vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Ngupn gup up vpl vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Ngupbp gupb upb vph vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Ngupbn gupb upb vpl vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Ngdnp gdn dnl vnh vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Ngdnn gdn dnl vnl vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Ngdnbp gdnb dn vnh vdd pmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}
Ngdnbn gdnb dn vnl vss nmos_lvt nfin=2 delvtrand={mismatch*agauss(0, 25m/sqrt(2), 1)}

* wiring
Cw_up up vss {wire_cap}
Cw_upb upb vss {wire_cap}
Cw_dn dn vss {wire_cap}
Cw_dnb dnb vss {wire_cap}
Cw_dnl dnl vss {wire_cap}
Cw_c1 c1 vss {wire_cap}
Cw_vbn vbn vss {wire_cap}
Cw_sup sup vss {wire_cap}
Cw_sdn sdn vss {wire_cap}
Cw_dummy dummy vss {wire_cap}
Cw_srp srp vss {wire_cap}
Cw_srn srn vss {wire_cap}
Cw_rep rep vss {wire_cap}
Cw_vbp vbp vss {wire_cap}
Cw_ra ra vss {wire_cap}
Cw_rt rt vss {wire_cap}
Cw_ra1 ra1 vss {wire_cap}
Cw_ra2 ra2 vss {wire_cap}
Cw_ra3 ra3 vss {wire_cap}
Cw_ra4 ra4 vss {wire_cap}
Cw_ra5 ra5 vss {wire_cap}
Cw_ra6 ra6 vss {wire_cap}
Cw_ra7 ra7 vss {wire_cap}
Cw_rb1 rb1 vss {wire_cap}
Cw_rb2 rb2 vss {wire_cap}
Cw_rb3 rb3 vss {wire_cap}
Cw_rb4 rb4 vss {wire_cap}
Cw_rb5 rb5 vss {wire_cap}
Cw_rb6 rb6 vss {wire_cap}
Cw_rb7 rb7 vss {wire_cap}
Cw_la1 la1 vss {wire_cap}
Cw_la2 la2 vss {wire_cap}
Cw_la3 la3 vss {wire_cap}
Cw_lb1 lb1 vss {wire_cap}
Cw_lb2 lb2 vss {wire_cap}
Cw_lb3 lb3 vss {wire_cap}
Cw_da da vss {wire_cap}
Cw_db db vss {wire_cap}
Cw_dt dt vss {wire_cap}
Cw_vph vph vss {wire_cap}
Cw_vpl vpl vss {wire_cap}
Cw_vnh vnh vss {wire_cap}
Cw_vnl vnl vss {wire_cap}
Cw_gup gup vss {wire_cap}
Cw_gupb gupb vss {wire_cap}
Cw_gdn gdn vss {wire_cap}
Cw_gdnb gdnb vss {wire_cap}
Cw_ref1 ref1 vss {wire_cap}
Cw_ref2 ref2 vss {wire_cap}
Cw_ref3 ref3 vss {wire_cap}
Cw_ref4 ref4 vss {wire_cap}
Cw_ref5 ref5 vss {wire_cap}
Cw_ref6 ref6 vss {wire_cap}
Cw_ref7 ref7 vss {wire_cap}
Cw_ref8 ref8 vss {wire_cap}
Cw_ref9 ref9 vss {wire_cap}
Cw_ref10 ref10 vss {wire_cap}
Cw_ref11 ref11 vss {wire_cap}
Cw_ref12 ref12 vss {wire_cap}
Cw_ref13 ref13 vss {wire_cap}
Cw_ref14 ref14 vss {wire_cap}
Cw_ref15 ref15 vss {wire_cap}
Cw_ref16 ref16 vss {wire_cap}
Cw_ref17 ref17 vss {wire_cap}
Cw_ref18 ref18 vss {wire_cap}
Cw_ref19 ref19 vss {wire_cap}
Cw_ref20 ref20 vss {wire_cap}
Cw_ref21 ref21 vss {wire_cap}
Cw_ref22 ref22 vss {wire_cap}
Cw_ref23 ref23 vss {wire_cap}
Cw_ref24 ref24 vss {wire_cap}
Cw_ref25 ref25 vss {wire_cap}
Cw_ref26 ref26 vss {wire_cap}
Cw_mir1 mir1 vss {wire_cap}
Cw_mir2 mir2 vss {wire_cap}
Cw_mir3 mir3 vss {wire_cap}
Cw_mir4 mir4 vss {wire_cap}
Cw_mir5 mir5 vss {wire_cap}
Cw_mir6 mir6 vss {wire_cap}
Cw_mir7 mir7 vss {wire_cap}
Cw_mir8 mir8 vss {wire_cap}
Cw_mir9 mir9 vss {wire_cap}
Cw_mir10 mir10 vss {wire_cap}
Cw_mir11 mir11 vss {wire_cap}
Cw_bn1 bn1 vss {wire_cap}
Cw_bn2 bn2 vss {wire_cap}
Cw_bn3 bn3 vss {wire_cap}
Cw_bn4 bn4 vss {wire_cap}
Cw_bn5 bn5 vss {wire_cap}
Cw_bn6 bn6 vss {wire_cap}
Cw_bn7 bn7 vss {wire_cap}
Cw_bn8 bn8 vss {wire_cap}
Cw_bn9 bn9 vss {wire_cap}
Cw_bn10 bn10 vss {wire_cap}
Cw_bn11 bn11 vss {wire_cap}
Cw_bn12 bn12 vss {wire_cap}
Cw_bn13 bn13 vss {wire_cap}
Cw_bn14 bn14 vss {wire_cap}
Cw_bn15 bn15 vss {wire_cap}
Cw_bn16 bn16 vss {wire_cap}
Cw_bn17 bn17 vss {wire_cap}
Cw_bn18 bn18 vss {wire_cap}
Cw_bn19 bn19 vss {wire_cap}
Cw_up1 up1 vss {wire_cap}
Cw_up2 up2 vss {wire_cap}
Cw_up3 up3 vss {wire_cap}
Cw_up4 up4 vss {wire_cap}
Cw_up5 up5 vss {wire_cap}
Cw_up6 up6 vss {wire_cap}
Cw_up7 up7 vss {wire_cap}
Cw_up8 up8 vss {wire_cap}
Cw_up9 up9 vss {wire_cap}
Cw_up10 up10 vss {wire_cap}
Cw_up11 up11 vss {wire_cap}
Cw_up12 up12 vss {wire_cap}
Cw_up13 up13 vss {wire_cap}
Cw_up14 up14 vss {wire_cap}
Cw_dn1 dn1 vss {wire_cap}
Cw_dn2 dn2 vss {wire_cap}
Cw_dn3 dn3 vss {wire_cap}
Cw_dn4 dn4 vss {wire_cap}
Cw_dn5 dn5 vss {wire_cap}
Cw_dn6 dn6 vss {wire_cap}
Cw_dn7 dn7 vss {wire_cap}
Cw_dn8 dn8 vss {wire_cap}
Cw_dn9 dn9 vss {wire_cap}
Cw_dn10 dn10 vss {wire_cap}
Cw_dn11 dn11 vss {wire_cap}
Cw_dn12 dn12 vss {wire_cap}
Cw_dn13 dn13 vss {wire_cap}
Cw_dn14 dn14 vss {wire_cap}
Cw_dn15 dn15 vss {wire_cap}
Cw_dn16 dn16 vss {wire_cap}
Cw_dn17 dn17 vss {wire_cap}
Cw_dn18 dn18 vss {wire_cap}
Cw_dn19 dn19 vss {wire_cap}
Cw_rp1 rp1 vss {wire_cap}
Cw_rp2 rp2 vss {wire_cap}
Cw_rp3 rp3 vss {wire_cap}
Cw_rp4 rp4 vss {wire_cap}
Cw_rp5 rp5 vss {wire_cap}
Cw_rp6 rp6 vss {wire_cap}
Cw_rp7 rp7 vss {wire_cap}
Cw_rp8 rp8 vss {wire_cap}
Cw_rp9 rp9 vss {wire_cap}
Cw_rp10 rp10 vss {wire_cap}
Cw_rp11 rp11 vss {wire_cap}
Cw_rp12 rp12 vss {wire_cap}
Cw_rp13 rp13 vss {wire_cap}
Cw_rp14 rp14 vss {wire_cap}
Cw_rn1 rn1 vss {wire_cap}
Cw_rn2 rn2 vss {wire_cap}
Cw_rn3 rn3 vss {wire_cap}
Cw_rn4 rn4 vss {wire_cap}
Cw_rn5 rn5 vss {wire_cap}
Cw_rn6 rn6 vss {wire_cap}
Cw_rn7 rn7 vss {wire_cap}
Cw_rn8 rn8 vss {wire_cap}
Cw_rn9 rn9 vss {wire_cap}
Cw_rn10 rn10 vss {wire_cap}
Cw_rn11 rn11 vss {wire_cap}
Cw_rn12 rn12 vss {wire_cap}
Cw_rn13 rn13 vss {wire_cap}
Cw_rn14 rn14 vss {wire_cap}
Cw_rn15 rn15 vss {wire_cap}
Cw_rn16 rn16 vss {wire_cap}
Cw_rn17 rn17 vss {wire_cap}
Cw_rn18 rn18 vss {wire_cap}
Cw_rn19 rn19 vss {wire_cap}
Cw_pr1 pr1 vss {wire_cap}
Cw_pr2 pr2 vss {wire_cap}
Cw_pr3 pr3 vss {wire_cap}
Cw_nr1 nr1 vss {wire_cap}
Cw_nr2 nr2 vss {wire_cap}
Cw_nr3 nr3 vss {wire_cap}
Cw_ph1 ph1 vss {wire_cap}
Cw_nl1 nl1 vss {wire_cap}
.ends tavlok_pump
