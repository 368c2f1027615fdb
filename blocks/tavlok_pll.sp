* tavlok_pll: the analog loop, with the control logic's lines as ports
.subckt tavlok_pll ref clk fb vctrl en vsel0 vsel1 vsel2 vsel3 vsel4 hold park rst_n clk_en band0 band1 band2 band3
+ p0 p1 p2 up_wide dn_wide comp_clk comp_out sleep vdd vss
Xpfd ref fb park up upb dn dnb up_wide dn_wide vdd vss tavlok_pfd
Xpump up upb dn dnb vctrl c1 ibias vdd vss tavlok_pump
Xfilter vctrl c1 hold vpre vdd vss tavlok_filter
Xbias en vsel0 vsel1 vsel2 vsel3 vsel4 ibias vpre vdd vss tavlok_bias
Xring vctrl band0 band1 band2 band3 outp outn vdd vss tavlok_ring
Xbuffer outp outn clk ckdiv gate_en gate_ck sleep vdd vss tavlok_buffer
Xclkgate clk_en rst_n ckdiv gate_ck gate_en vdd vss tavlok_clkgate
Xvcomp comp_clk c1 vpre comp_out en vdd vss tavlok_vcomp
Xdiv2 ckdiv clk rst_n half halfb vdd vss tavlok_div2
Xdivp half p0 p1 p2 rst_n fb vdd vss tavlok_divp

Cw1 up vss {wire_cap}
Cw2 upb vss {wire_cap}
Cw3 dn vss {wire_cap}
Cw4 dnb vss {wire_cap}
Cw5 c1 vss {wire_cap}
Cw6 ibias vss {wire_cap}
Cw7 vpre vss {wire_cap}
Cw8 outp vss {wire_cap}
Cw9 outn vss {wire_cap}
Cw10 ckdiv vss {wire_cap}
Cw11 half vss {wire_cap}
Cw12 halfb vss {wire_cap}
.ends
