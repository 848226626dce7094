ring, buffer, divider and pump from the lock point into 100 us of standby
.param vlock=0.9 b0=1 b1=1 b2=1 r0=0 r1=0 n0=0 n1=0 n2=1 n3=0 n4=1 c0=1 c1=0 c2=0 c3=1 c4=0 c5=1 vga=1.1 vgx=1.1 vvb=0.6 t_ring_off=50.35n t_pump_off=40.35n t_stop=100.065u

vdd vdd 0 {vdd}

* codes held by the controller
vb0 band0_d 0 {b0*vdd}
vb1 band1_d 0 {b1*vdd}
vb2 band2_d 0 {b2*vdd}
vr0 range0_d 0 {r0*vdd}
vr1 range1_d 0 {r1*vdd}
vn0 n0_d 0 {n0*vdd}
vn1 n1_d 0 {n1*vdd}
vn2 n2_d 0 {n2*vdd}
vn3 n3_d 0 {n3*vdd}
vn4 n4_d 0 {n4*vdd}
rb0 band0_d band0 1k
rb1 band1_d band1 1k
rb2 band2_d band2 1k
rr0 range0_d range0 1k
rr1 range1_d range1 1k
rn0 n0_d n0 1k
rn1 n1_d n1 1k
rn2 n2_d n2 1k
rn3 n3_d n3 1k
rn4 n4_d n4 1k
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
rpre0 preset0 0 1k
rpre1 preset1 0 1k

* up and dn low, as the detector's output stages hold them in reset and between pulses
xup_b 0 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xup upb 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xdn_b 0 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xdn dnb 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2

* park order: the pump stops on a falling reference edge, the ring and buffer on the next rising one, and
* the divider is held in reset
vring ring_d 0 pwl(0 {vdd} {t_ring_off} {vdd} {t_ring_off+200p} 0)
vpump pump_d 0 pwl(0 {vdd} {t_pump_off} {vdd} {t_pump_off+200p} 0)
voff off_d 0 0
rcp pump_d cp_en 1k
ren_vco ring_d vco_en 1k
ren_buf ring_d buf_en 1k
rdiv off_d div_rstb 1k

xbias vdd iref vref_lo vref_mid vref_hi vdd 0 pll_bias
xcp up upb dn dnb cp_en preset0 preset1 code0 code1 code2 code3 code4 code5 iref
+ vref_lo vref_mid vref_hi vctrl vdd 0 pll_cp
xvco vctrl band0 band1 band2 range0 range1 vco_en ring vdd 0 pll_vco
xbuf ring buf_en clk_out clk_div vdd 0 pll_buf
xdiv clk_div n0 n1 n2 n3 n4 div_rstb fb vdd 0 pll_div
xlf vctrl 0 pll_lf

* loads and wires as pll_top has them, fb into the detector and the controller
cload clk_out 0 0.2p
xfb_pfd fb 0 0 vdd vdd fb_pfd sky130_fd_sc_hd__inv_1
xfb_ctrl fb 0 0 vdd vdd fb_ctrl sky130_fd_sc_hd__inv_1
cw_iref iref 0 10f
cw_vref_lo vref_lo 0 10f
cw_vref_mid vref_mid 0 10f
cw_vref_hi vref_hi 0 10f
cw_vctrl vctrl 0 30f
cw_ring ring 0 3f
cw_clk_div clk_div 0 5f
cw_fb fb 0 10f

* vctrl floats on the filter from the lock point, the ring starts from a low stage
* The gate lines and reference start at an operating point of the running ring, as in the standby deck of
* pll_top, because gxf would otherwise need about 1 us to settle through its low-pass.
.ic v(vctrl)={vlock} v(xlf.nz)={vlock} v(ring)=0
+ v(xvco.ga)={vga} v(xvco.gx)={vgx} v(xvco.gx_hold)={vgx} v(xvco.gxf)={vgx} v(xvco.vb)={vvb}

* The ring is off after the first 50 ns, so the step may grow to 20 ns. The end state is written for the
* exit run. The solver settings are those of the standby deck of pll_top.
.option method=trap klu bypass=0 noopiter itl1=1000
.tran 100p {t_stop} 0 20n

* vctrl 1 us after the ring-off edge against its start
.meas tran v_start find v(vctrl) at=0
.meas tran v_entry find v(vctrl) at={t_ring_off+1u}
.meas tran entry_step_mv param='1000*(v_entry-v_start)'

.control
run
wrnodev ring_standby.ic
rusage all
quit
.endc
.end
