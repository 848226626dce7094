bolster-ring settling run, detector, pump, filter and bias on transistors around a behavioural ring and divider
.param n_div=20 c0=1 c1=1 c2=1 c3=1 c4=1 c5=0 p0=0 p1=1 vpreset=0.9 t_div=50.35n t_pfd=80.35n t_stop=2.3u c_ring=5f lag=2n latency=0.015 fref=50e6

vdd vdd 0 {vdd}

* reference from 50 ohm, 200 ps edges
vref ref_source 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rref ref_source ref 50

* pump code held by the controller
vc0 code0_d 0 {c0*vdd}
vc1 code1_d 0 {c1*vdd}
vc2 code2_d 0 {c2*vdd}
vc3 code3_d 0 {c3*vdd}
vc4 code4_d 0 {c4*vdd}
vc5 code5_d 0 {c5*vdd}
rc0 code0_d code0 1k
rc1 code1_d code1 1k
rc2 code2_d code2 1k
rc3 code3_d code3 1k
rc4 code4_d code4 1k
rc5 code5_d code5 1k
von on_d 0 {vdd}
ren_bias on_d bias_en 1k

* release as the controller makes it
vp0 p0_d 0 pwl(0 {p0*vdd} {t_pfd} {p0*vdd} {t_pfd+200p} 0)
vp1 p1_d 0 pwl(0 {p1*vdd} {t_pfd} {p1*vdd} {t_pfd+200p} 0)
rp0 p0_d preset0 1k
rp1 p1_d preset1 1k
vpfd pfd_d 0 pwl(0 0 {t_pfd} 0 {t_pfd+200p} {vdd})
rpfd pfd_d pfd_rstb 1k
rcp pfd_d cp_en 1k

* analog blocks as pll_top connects them
xbias bias_en iref vref_lo vref_mid vref_hi vdd 0 pll_bias
xpfd ref fb pfd_rstb up upb dn dnb slip vdd 0 pll_pfd
xcp up upb dn dnb cp_en preset0 preset1 code0 code1 code2 code3 code4 code5
+ iref vref_lo vref_mid vref_hi vctrl vdd 0 pll_cp
xlf vctrl 0 pll_lf
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_iref iref 0 10f
cw_vref_lo vref_lo 0 10f
cw_vref_mid vref_mid 0 10f
cw_vref_hi vref_hi 0 10f
cw_vctrl vctrl 0 30f
cw_fb fb 0 10f
xfb_in fb 0 0 vdd vdd fb_in sky130_fd_sc_hd__inv_1
xslip_in slip 0 0 vdd vdd slip_in sky130_fd_sc_hd__inv_1

* ring input on vctrl, measured at this corner
cring vctrl 0 {c_ring}

* behavioural ring: its frequency follows vctrl through a first-order lag fitted at this corner
blag lag_in 0 v=v(vctrl)
rlag lag_in lag 1k
clag lag 0 {lag/1k}

* behavioural divider: the count phase, in reference cycles since the release, minus its latency
* offset holds the count's departure from fref*(t - t_div), so that it stays near zero and keeps
* its precision over the whole run; the table gives f/(N*fref) - 1 against the lagged vctrl
bring 0 offset i={1e-12*fref}*(time > t_div ? pwl(v(lag), 0.5, 0, 1.3, 0) : 0)
coffset offset 0 1p
roffset offset 0 1e15
bcount count 0 v=(time > t_div ? fref*(time - t_div) + v(offset) - latency : -1)

* fb: a 100 ps edge at each whole count, high for half a reference cycle, through a kit inverter
bedge edge_b 0 v={vdd}*(1 - (v(count) > 0.75 ? 0.5 + 0.5*tanh(70*sin(2*pi*v(count))) : 0))
redge edge_b edge_in 1k
xedge edge_in 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

* vctrl and c2 as the preset left them after 150 cycles
.ic v(vctrl)={vpreset} v(xlf.nz)={vpreset} v(lag)={vpreset} v(offset)=0

* With no ring clock the step can grow to 100 ps between edges. A reltol of 2e-4 keeps the pump's
* charge a pulse, which at the default 1e-3 and 100 ps gave a static phase 58 ps off the 20 ps run.
.option method=trap klu abstol=1e-10 reltol=2e-4
.tran 20p {t_stop} 0 100p
.save v(ref) v(fb) v(vctrl)

.control
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(ref) v(fb) v(vctrl)
rusage all
quit
.endc
.end
