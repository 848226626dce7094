charge pump up and dn currents against vctrl, static steering
.param code=31 vstep=5m

* code bits
.param b0='code-2*floor(code/2)'
.param b1='floor(code/2)-2*floor(code/4)'
.param b2='floor(code/4)-2*floor(code/8)'
.param b3='floor(code/8)-2*floor(code/16)'
.param b4='floor(code/16)-2*floor(code/32)'
.param b5='floor(code/32)'

* supply and swept control voltage, one sense source for each pump
vdd vdd 0 {vdd}
vvctrl vctrl 0 0.9
vsense_up vctrl ctrl_up 0
vsense_dn vctrl ctrl_dn 0

* one pump held in up and the other in dn
xup_b vdd 0 0 vdd vdd up_b_on sky130_fd_sc_hd__inv_2
xup up_b_on 0 0 vdd vdd up_on sky130_fd_sc_hd__inv_2
xdn_b 0 0 0 vdd vdd dn_b_off sky130_fd_sc_hd__inv_2
xdn dn_b_off 0 0 vdd vdd dn_off sky130_fd_sc_hd__inv_2

* register bits
vc0 code0 0 {b0*vdd}
vc1 code1 0 {b1*vdd}
vc2 code2 0 {b2*vdd}
vc3 code3 0 {b3*vdd}
vc4 code4 0 {b4*vdd}
vc5 code5 0 {b5*vdd}

* each pump has its own bias block, because pll_cp's iref diode takes the whole unit current
xbias_up vdd iref_up lo_up mid_up hi_up vdd 0 pll_bias
xcp_up up_on up_b_on dn_off dn_b_off vdd 0 0 code0 code1 code2 code3 code4 code5 iref_up
+ lo_up mid_up hi_up ctrl_up vdd 0 pll_cp
xbias_dn vdd iref_dn lo_dn mid_dn hi_dn vdd 0 pll_bias
xcp_dn up_off up_b_off dn_on dn_b_on vdd 0 0 code0 code1 code2 code3 code4 code5 iref_dn
+ lo_dn mid_dn hi_dn ctrl_dn vdd 0 pll_cp
xupo_b 0 0 0 vdd vdd up_b_off sky130_fd_sc_hd__inv_2
xupo up_b_off 0 0 vdd vdd up_off sky130_fd_sc_hd__inv_2
xdno_b vdd 0 0 vdd vdd dn_b_on sky130_fd_sc_hd__inv_2
xdno dn_b_on 0 0 vdd vdd dn_on sky130_fd_sc_hd__inv_2

.dc vvctrl 0 {vdd} {vstep}

.control
run
set wr_singlescale
set wr_vecnames
let i_up = -i(vsense_up)
let i_dn = i(vsense_dn)
let dump_up = v(xcp_up.dump) - v(vctrl)
let dump_dn = v(xcp_dn.dump) - v(vctrl)
wrdata cp_dc.dat i_up i_dn dump_up dump_dn
quit
.endc
.end
