charge pump current after the enable edge, detector held in reset
.param code=31 t_en=100n

* code bits
.param b0='code-2*floor(code/2)'
.param b1='floor(code/2)-2*floor(code/4)'
.param b2='floor(code/4)-2*floor(code/8)'
.param b3='floor(code/8)-2*floor(code/16)'
.param b4='floor(code/16)-2*floor(code/32)'
.param b5='floor(code/32)'

* supply and held control voltage
vdd vdd 0 {vdd}
vvctrl vctrl 0 {vdd/2}

* up and dn low, as the detector's output stages hold them in reset
xup_b 0 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xup upb 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xdn_b 0 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xdn dnb 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2

* enable through the controller's drive
ven en_d 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd})
ren en_d cp_en 1k
rpre0 preset0 0 1k
rpre1 preset1 0 1k
vc0 code0 0 {b0*vdd}
vc1 code1 0 {b1*vdd}
vc2 code2 0 {b2*vdd}
vc3 code3 0 {b3*vdd}
vc4 code4 0 {b4*vdd}
vc5 code5 0 {b5*vdd}

xbias vdd iref vref_lo vref_mid vref_hi vdd 0 pll_bias
xcp up upb dn dnb cp_en preset0 preset1 code0 code1 code2 code3 code4 code5 iref
+ vref_lo vref_mid vref_hi vctrl vdd 0 pll_cp
cw_iref iref 0 10f

.option method=trap
.tran 0.5n 3.2u 0 1n
.save @m.xcp.xmup_dump.msky130_fd_pr__pfet_01v8[id] @m.xcp.xmdn_dump.msky130_fd_pr__nfet_01v8[id] v(xcp.dump) v(vctrl)

* dump node against vctrl with both halves parked on it
.meas tran dump_mv find par('1000*(v(xcp.dump)-v(vctrl))') at={t_en+3u}

* pump currents against their value 3 us after the edge
* each is averaged over a window, because trap integration rings on these device currents
.meas tran up_final avg @m.xcp.xmup_dump.msky130_fd_pr__pfet_01v8[id] from={t_en+2.9u} to={t_en+3.1u}
.meas tran dn_final avg @m.xcp.xmdn_dump.msky130_fd_pr__nfet_01v8[id] from={t_en+2.9u} to={t_en+3.1u}
.meas tran up_10n avg @m.xcp.xmup_dump.msky130_fd_pr__pfet_01v8[id] from={t_en+9n} to={t_en+11n}
.meas tran dn_10n avg @m.xcp.xmdn_dump.msky130_fd_pr__nfet_01v8[id] from={t_en+9n} to={t_en+11n}
.meas tran up_100n avg @m.xcp.xmup_dump.msky130_fd_pr__pfet_01v8[id] from={t_en+95n} to={t_en+105n}
.meas tran dn_100n avg @m.xcp.xmdn_dump.msky130_fd_pr__nfet_01v8[id] from={t_en+95n} to={t_en+105n}
.meas tran up_500n avg @m.xcp.xmup_dump.msky130_fd_pr__pfet_01v8[id] from={t_en+490n} to={t_en+510n}
.meas tran dn_500n avg @m.xcp.xmdn_dump.msky130_fd_pr__nfet_01v8[id] from={t_en+490n} to={t_en+510n}
.meas tran up_1u avg @m.xcp.xmup_dump.msky130_fd_pr__pfet_01v8[id] from={t_en+0.99u} to={t_en+1.01u}
.meas tran dn_1u avg @m.xcp.xmdn_dump.msky130_fd_pr__nfet_01v8[id] from={t_en+0.99u} to={t_en+1.01u}
.meas tran up_final_ua param='up_final*1e6'
.meas tran dn_final_ua param='dn_final*1e6'
.meas tran up_ratio_10n param='up_10n/up_final'
.meas tran dn_ratio_10n param='dn_10n/dn_final'
.meas tran up_ratio_100n param='up_100n/up_final'
.meas tran dn_ratio_100n param='dn_100n/dn_final'
.meas tran up_ratio_500n param='up_500n/up_final'
.meas tran dn_ratio_500n param='dn_500n/dn_final'
.meas tran up_ratio_1u param='up_1u/up_final'
.meas tran dn_ratio_1u param='dn_1u/dn_final'
.end
