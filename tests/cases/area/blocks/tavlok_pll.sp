* tavlok_pll: two leaves and a capacitor of its own
.subckt tavlok_pll a b c vdd vss
Xone a b vdd vss tavlok_leaf
Xtwo b c vdd
+ vss tavlok_leaf mismatch=1
Cc c vss {0.5p*cap_scale}
Cwc c vss {wire_cap}
.ends
