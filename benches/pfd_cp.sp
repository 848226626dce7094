pll_pfd driving pll_cp at a held vctrl, phase error swept across zero
.param vctrl_v=0.9 code=31 t_fb=29.75n drift=20p cycles=20 max_step=200p

* code bits
.param b0='code-2*floor(code/2)'
.param b1='floor(code/2)-2*floor(code/4)'
.param b2='floor(code/4)-2*floor(code/8)'
.param b3='floor(code/8)-2*floor(code/16)'
.param b4='floor(code/16)-2*floor(code/32)'
.param b5='floor(code/32)'

* supply and control voltage
vdd vdd 0 {vdd}
vvctrl vctrl_held 0 {vctrl_v}
vsense vctrl_held vctrl 0

* reference from 50 ohm, 200 ps edges
vref ref_source 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rref ref_source ref 50

* fb through a copy of the divider's output stage and its loads, high for two clk_div cycles
* fb moves by drift against ref each reference cycle, so one run covers both signs of phase error
vfb fb_source 0 pulse({vdd} 0 {t_fb} 60p 60p 2n {20n+drift})
rfb fb_source fb_in 50
xfb_buf fb_in 0 0 vdd vdd fb_st2 sky130_fd_sc_hd__inv_1
xpf_out fbb fb_st2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf_outc fbb vdd f_k3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnf_out f_k3 fb_st2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_fb fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_fb fb fbb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gates of the divider on fb
xn3_load c3_st2 fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm_fb m_k1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm_fb m_k2 fb 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
rm_k1 m_k1 vdd 10k
rm_k2 m_k2 0 10k
rc3_st2 c3_st2 vdd 10k
cw_fbb fbb 0 3f
cw_fb_st2 fb_st2 0 2f

* the pump is enabled from the operating point and the detector released at 15 ns
vpfd pfd_source 0 pwl(0 0 15n 0 15.2n {vdd})
rpfd pfd_source pfd_rstb 1k
rcp vdd cp_en 1k
xpfd ref fb pfd_rstb up upb dn dnb slip vdd 0 pll_pfd

* register bits
vc0 code0 0 {b0*vdd}
vc1 code1 0 {b1*vdd}
vc2 code2 0 {b2*vdd}
vc3 code3 0 {b3*vdd}
vc4 code4 0 {b4*vdd}
vc5 code5 0 {b5*vdd}

xbias vdd iref vref_lo vref_mid vref_hi vdd 0 pll_bias
xcp up upb dn dnb cp_en 0 0 code0 code1 code2 code3 code4 code5 iref
+ vref_lo vref_mid vref_hi vctrl vdd 0 pll_cp

* wire loads of pll_top and the controller's inputs
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_iref iref 0 10f
cw_vctrl vctrl 0 30f
cw_fb fb 0 10f
xfb_in fb 0 0 vdd vdd fb_in sky130_fd_sc_hd__inv_1
xslip_in slip 0 0 vdd vdd slip_in sky130_fd_sc_hd__inv_1

.option method=trap abstol=1e-10 trtol=1
.tran 5p {30n+cycles*20n} 0 {max_step}

.save v(ref) v(fb) v(up) v(dn) v(slip) v(vctrl) v(xcp.dump) i(vsense)
.save @m.xcp.xmup_ctrl.msky130_fd_pr__pfet_01v8[id] @m.xcp.xmdn_ctrl.msky130_fd_pr__nfet_01v8[id]
.save @m.xcp.xmup_dump.msky130_fd_pr__pfet_01v8[id] @m.xcp.xmdn_dump.msky130_fd_pr__nfet_01v8[id]

* switch currents are positive in the direction the pump drives them
.control
run
set wr_singlescale
set wr_vecnames
let i_ctrl = -i(vsense)
let i_up = @m.xcp.xmup_ctrl.msky130_fd_pr__pfet_01v8[id]
let i_dn = @m.xcp.xmdn_ctrl.msky130_fd_pr__nfet_01v8[id]
let i_up_dump = @m.xcp.xmup_dump.msky130_fd_pr__pfet_01v8[id]
let i_dn_dump = @m.xcp.xmdn_dump.msky130_fd_pr__nfet_01v8[id]
let dump = v(xcp.dump) - v(vctrl)
wrdata pfd_cp.dat v(ref) v(fb) v(up) v(dn) v(slip) i_ctrl i_up i_dn i_up_dump i_dn_dump dump
quit
.endc
.end
