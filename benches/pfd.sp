pll_pfd bench, pulse widths, reset overlap, output skew and slip
.param tdel_ns=2
.param tref=12n
.param tcheck=108n

* supply and clocks
vdd vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} {tref} 200p 200p 9.8n 20n)
rref ref_src ref 50

* fb through a copy of the divider's output stage and its loads, high for two clk_div cycles
* tfb_ns is that copy's latency at tt, so tdel_ns is close to the phase error at the pins
.param tfb_ns=0.19
vfb fb_src 0 pulse({vdd} 0 {tref+0.07n+(tdel_ns-tfb_ns)*1n} 60p 60p 2n 20n)
rfb fb_src fb_in 50
xfb_buf fb_in 0 0 vdd vdd fb_st2 sky130_fd_sc_hd__inv_1
xpf_out fbb fb_st2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf_outc fbb vdd f_k3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnf_out f_k3 fb_st2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_fb fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_fb fb fbb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gates of the divider and the controller on fb
xn3_load c3_st2 fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm_fb m_k1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm_fb m_k2 fb 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
rm_k1 m_k1 vdd 10k
rm_k2 m_k2 0 10k
rc3_st2 c3_st2 vdd 10k
xfb_ctrl fb 0 0 vdd vdd fb_ctrl sky130_fd_sc_hd__inv_1
cw_fbb fbb 0 3f
cw_fb_st2 fb_st2 0 2f
cw_fb fb 0 10f

* rstb is dropped again after the measured cycles to show the hold
vrstb rstb_src 0 pwl(0 0 5n 0 5.2n {vdd} 110n {vdd} 110.2n 0)
rrstb rstb_src rstb 50

xdut ref fb rstb up upb dn dnb slip vdd 0 pll_pfd

* the pump as load on its own supply, with the wire loads of pll_top and the controller's slip input
vdd_cp vdd_cp 0 {vdd}
xbias vdd_cp iref vref_lo vref_mid vref_hi vdd_cp 0 pll_bias
xcp up upb dn dnb vdd_cp 0 0 vdd_cp vdd_cp vdd_cp vdd_cp vdd_cp 0 iref vref_lo vref_mid vref_hi vctrl vdd_cp 0 pll_cp
vvctrl vctrl 0 {vdd/2}
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_iref iref 0 10f
xslip_ctrl slip 0 0 vdd vdd slip_ctrl sky130_fd_sc_hd__inv_1

* the default 1 pA current tolerance stalls Newton at some clock edges (timestep too small)
.option method=trap abstol=1e-10 trtol=1
.tran 4p 150n 0 200p

* phase error at the pins in cycle 3
.meas tran ref3 when v(ref)='vdd/2' rise=3
.meas tran fb3 when v(fb)='vdd/2' rise=3
.meas tran phase_ps param='(fb3-ref3)*1e12'

* pulse widths over cycles 3 to 5
.meas tran up3 trig v(up) val='vdd/2' rise=3 targ v(up) val='vdd/2' fall=3
.meas tran up4 trig v(up) val='vdd/2' rise=4 targ v(up) val='vdd/2' fall=4
.meas tran up5 trig v(up) val='vdd/2' rise=5 targ v(up) val='vdd/2' fall=5
.meas tran dn3 trig v(dn) val='vdd/2' rise=3 targ v(dn) val='vdd/2' fall=3
.meas tran dn4 trig v(dn) val='vdd/2' rise=4 targ v(dn) val='vdd/2' fall=4
.meas tran dn5 trig v(dn) val='vdd/2' rise=5 targ v(dn) val='vdd/2' fall=5
.meas tran up_ns param='(up3+up4+up5)/3*1e9'
.meas tran dn_ns param='(dn3+dn4+dn5)/3*1e9'
.meas tran net_ns param='up_ns-dn_ns'

* overlap of up and dn in cycle 3
.meas tran up_rise when v(up)='vdd/2' rise=3
.meas tran up_fall when v(up)='vdd/2' fall=3
.meas tran dn_rise when v(dn)='vdd/2' rise=3
.meas tran dn_fall when v(dn)='vdd/2' fall=3
.meas tran reset_ps param='(min(up_fall,dn_fall)-max(up_rise,dn_rise))*1e12'

* true and complement crossings in cycle 3
.meas tran upb_fall when v(upb)='vdd/2' fall=3
.meas tran upb_rise when v(upb)='vdd/2' rise=3
.meas tran dnb_fall when v(dnb)='vdd/2' fall=3
.meas tran dnb_rise when v(dnb)='vdd/2' rise=3
.meas tran skew_ps param='max(abs(upb_fall-up_rise),abs(upb_rise-up_fall))*1e12'
.meas tran dn_skew_ps param='max(abs(dnb_fall-dn_rise),abs(dnb_rise-dn_fall))*1e12'

* supply power over cycles 3 and 4
.meas tran ivdd avg i(vdd) from=52n to=92n
.meas tran power_uw param='-ivdd*vdd*1e6'

* slip after cycle 5, then the hold under rstb low
.meas tran slip_v find v(slip) at={tcheck}
.meas tran hold_up_v max v(up) from=111n to=150n
.meas tran hold_dn_v max v(dn) from=111n to=150n
.meas tran hold_slip_v find v(slip) at=150n

.end
