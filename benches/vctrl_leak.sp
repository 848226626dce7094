net leakage into vctrl with the pump off and no preset
.param pump_en=0 code=31

* code bits
.param b0='code-2*floor(code/2)'
.param b1='floor(code/2)-2*floor(code/4)'
.param b2='floor(code/4)-2*floor(code/8)'
.param b3='floor(code/8)-2*floor(code/16)'
.param b4='floor(code/16)-2*floor(code/32)'
.param b5='floor(code/32)'

* supply and held control voltage
vdd vdd 0 {vdd}
vhold vctrl 0 0.9

* detector held in reset: up and dn low, as the detector's output stages drive them
xup_b 0 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xup upb 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xdn_b 0 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xdn dnb 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2

* register bits and enables through the controller's drive
ven en_d 0 {pump_en*vdd}
ren en_d cp_en 1k
rpre0 preset0 0 1k
rpre1 preset1 0 1k
rvco_en vco_en 0 1k
rb0 band0 0 1k
rb1 band1 0 1k
rb2 band2 0 1k
rr0 range0 0 1k
rr1 range1 0 1k
vc0 code0 0 {b0*vdd}
vc1 code1 0 {b1*vdd}
vc2 code2 0 {b2*vdd}
vc3 code3 0 {b3*vdd}
vc4 code4 0 {b4*vdd}
vc5 code5 0 {b5*vdd}

* every block on vctrl as in pll_top, with the ring gated off
xbias vdd iref vref_lo vref_mid vref_hi vdd 0 pll_bias
xcp up upb dn dnb cp_en preset0 preset1 code0 code1 code2 code3 code4 code5 iref
+ vref_lo vref_mid vref_hi vctrl vdd 0 pll_cp
xlf vctrl 0 pll_lf
xvco vctrl band0 band1 band2 range0 range1 vco_en ring vdd 0 pll_vco
cw_iref iref 0 10f
cw_vref_lo vref_lo 0 10f
cw_vref_mid vref_mid 0 10f
cw_vref_hi vref_hi 0 10f
cw_ring ring 0 3f

* positive current raises vctrl
.control
op
let i_leak = i(vhold)
echo "leak 0.9 $&i_leak"
quit
.endc
.end
