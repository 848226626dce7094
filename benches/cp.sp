charge pump currents against vctrl and code
.param vctrl_v=0.9 code=31

* code bits
.param b0='code-2*floor(code/2)'
.param b1='floor(code/2)-2*floor(code/4)'
.param b2='floor(code/4)-2*floor(code/8)'
.param b3='floor(code/8)-2*floor(code/16)'
.param b4='floor(code/16)-2*floor(code/32)'
.param b5='floor(code/32)'

* supplies
vdd vdd 0 {vdd}
vdd_cp vdd_cp 0 {vdd}
vvctrl vctrl 0 {vctrl_v}

* phases: standby at dc, then idle, up only and dn only
vup_src up_src 0 pwl(0 0 3u 0 3.0002u {vdd} 5u {vdd} 5.0002u 0)
vdn_src dn_src 0 pwl(0 0 5u 0 5.0002u {vdd})
ven_src en_src 0 pwl(0 0 1u 0 1.0002u {vdd})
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

xbias vdd iref_bias vref_lo vref_mid vref_hi vdd 0 pll_bias
viref iref_bias iref 0
xdut up upb dn dnb en preset0 preset1 code0 code1 code2 code3 code4 code5 iref
+ vref_lo vref_mid vref_hi vctrl vdd_cp 0 pll_cp

.option method=trap
.tran 1n 7u 0 2n

* standby is read before the first edge, because trap ringing on vctrl swamps a nA average later
.meas tran i_standby find i(vdd_cp) at=0.5u
.meas tran i_leak find i(vvctrl) at=0.5u
* saturation margin of the bit 4 branches under the cascodes (vds minus vdsat), valid for codes of 16 and up
.save all @m.xdut.xmsource4.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmsink4.msky130_fd_pr__nfet_01v8[vdsat]
.meas tran up_vdsat find @m.xdut.xmsource4.msky130_fd_pr__pfet_01v8[vdsat] at=5u
.meas tran up_vds find par('v(vdd_cp)-v(xdut.psum_src)') at=5u
.meas tran dn_vdsat find @m.xdut.xmsink4.msky130_fd_pr__nfet_01v8[vdsat] at=7u
.meas tran dn_vds find v(xdut.nsum_src) at=7u
.meas tran up_margin_mv param='1000*(up_vds-abs(up_vdsat))'
.meas tran dn_margin_mv param='1000*(dn_vds-abs(dn_vdsat))'

.meas tran i_unit avg i(viref) from=4.5u to=5u
.meas tran i_idle avg i(vdd_cp) from=2.5u to=3u
.meas tran i_up avg i(vvctrl) from=4.5u to=5u
.meas tran i_dn avg i(vvctrl) from=6.5u to=7u
.meas tran i_unit_ua param='i_unit*1e6'
.meas tran i_up_ua param='i_up*1e6'
.meas tran i_dn_ua param='-i_dn*1e6'
.meas tran mismatch_pct param='200*(i_up+i_dn)/(i_up-i_dn)'
.meas tran power_uw param='-i_idle*vdd*1e6'
.meas tran standby_na param='-i_standby*1e9'
.meas tran leak_na param='i_leak*1e9'
.end
