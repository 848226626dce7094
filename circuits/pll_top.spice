.subckt pll_top ref clk_out fb slip band0 band1 band2 range0 range1 code0 code1 code2 code3 code4 code5
+ n0 n1 n2 n3 n4 preset0 preset1 pfd_rstb cp_en vco_en buf_en div_rstb bias_en vdd vss
xbias bias_en iref vref_lo vref_mid vref_hi vdd vss pll_bias
xpfd ref fb pfd_rstb up upb dn dnb slip vdd vss pll_pfd
xcp up upb dn dnb cp_en preset0 preset1 code0 code1 code2 code3 code4 code5
+ iref vref_lo vref_mid vref_hi vctrl vdd vss pll_cp
xlf vctrl vss pll_lf
xvco vctrl band0 band1 band2 range0 range1 vco_en ring vdd vss pll_vco
xbuf ring buf_en clk_out clk_div vdd vss pll_buf
xdiv clk_div n0 n1 n2 n3 n4 div_rstb fb vdd vss pll_div

* wire loads between blocks
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_iref iref vss 10f
cw_vref_lo vref_lo vss 10f
cw_vref_mid vref_mid vss 10f
cw_vref_hi vref_hi vss 10f
cw_vctrl vctrl vss 30f
cw_ring ring vss 3f
cw_clk_div clk_div vss 5f
cw_fb fb vss 10f
.ends
