charge pump output current noise with the up, down or both halves on
.param vctrl_v='0.9*vdd/1.8' code=31

* code bits
.param b0='code-2*floor(code/2)'
.param b1='floor(code/2)-2*floor(code/4)'
.param b2='floor(code/4)-2*floor(code/8)'
.param b3='floor(code/8)-2*floor(code/16)'
.param b4='floor(code/16)-2*floor(code/32)'
.param b5='floor(code/32)'

vdd vdd 0 {vdd}

* vctrl held at the lock point, its current read as a voltage
vhold hold 0 dc {vctrl_v} ac 1
vsense hold vctrl 0
hsense current 0 vsense 1

* static up and dn through 50 ohm and the detector's kit inverters
vup_src up_src 0 0
vdn_src dn_src 0 0
ven_src en_src 0 {vdd}
rup_src up_src up_in 50
rdn_src dn_src dn_in 50
ren_src en_src en_in 50
xup_b up_in 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xup upb 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xdn_b dn_in 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xdn dnb 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xen_b en_in 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
xen enb 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* register bits
vpre0 preset0 0 0
vpre1 preset1 0 0
vc0 code0 0 {b0*vdd}
vc1 code1 0 {b1*vdd}
vc2 code2 0 {b2*vdd}
vc3 code3 0 {b3*vdd}
vc4 code4 0 {b4*vdd}
vc5 code5 0 {b5*vdd}

xbias vdd iref vref_lo vref_mid vref_hi vdd 0 pll_bias
xdut up upb dn dnb en preset0 preset1 code0 code1 code2 code3 code4 code5 iref
+ vref_lo vref_mid vref_hi vctrl vdd 0 pll_cp
cw_iref iref 0 10f
cw_vref_lo vref_lo 0 10f
cw_vref_mid vref_mid 0 10f
cw_vref_hi vref_hi 0 10f

.control
set sqrnoise
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set level = $&supply

* both halves, as in the reset overlap of every cycle
alter vup_src dc=$level
alter vdn_src dc=$level
op
print i(vsense)
noise v(current) vhold dec 3 1e3 1e9 1
setplot previous
wrdata both.dat all

* up alone
alter vdn_src dc=0
op
print i(vsense)
noise v(current) vhold dec 3 1e3 1e9 1
setplot previous
wrdata up.dat all

* down alone
alter vup_src dc=0
alter vdn_src dc=$level
op
print i(vsense)
noise v(current) vhold dec 3 1e3 1e9 1
setplot previous
wrdata dn.dat all
quit
.endc
.end
