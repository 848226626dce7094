bolster-ring standby entry from the lock point and 100 us of standby
.param vlock=0.9 b0=1 b1=1 b2=1 r0=0 r1=0 c0=0 c1=1 c2=0 c3=0 c4=0 c5=1 n0=0 n1=0 n2=1 n3=0 n4=1 vga=1.1 vgx=1.1 vvb=0.6 t_ring_off=50.35n t_pump_off=40.35n t_stop=100.065u t_ref=10n ref_pulses=3 div_on=0 t_div=10.35n pfd_on=0 t_pfd=20.35n

vdd vdd 0 {vdd}
vsense vdd vdd_pll 0

* reference from 50 ohm with 200 ps edges
* It stops low after its last pulse, which follows the entry, so that the step can grow. Its only load is
* the detector's input stage, which is then held in reset and reaches no node on the control side. Its
* switching power belongs to the power run.
vref ref_source 0 pulse(0 {vdd} {t_ref} 200p 200p 9.8n 20n {ref_pulses})
rref ref_source ref 50

* codes held by the controller
vb0 band0_d 0 {b0*vdd}
vb1 band1_d 0 {b1*vdd}
vb2 band2_d 0 {b2*vdd}
vr0 range0_d 0 {r0*vdd}
vr1 range1_d 0 {r1*vdd}
vc0 code0_d 0 {c0*vdd}
vc1 code1_d 0 {c1*vdd}
vc2 code2_d 0 {c2*vdd}
vc3 code3_d 0 {c3*vdd}
vc4 code4_d 0 {c4*vdd}
vc5 code5_d 0 {c5*vdd}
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
rc0 code0_d code0 1k
rc1 code1_d code1 1k
rc2 code2_d code2 1k
rc3 code3_d code3 1k
rc4 code4_d code4 1k
rc5 code5_d code5 1k
rn0 n0_d n0 1k
rn1 n1_d n1 1k
rn2 n2_d n2 1k
rn3 n3_d n3 1k
rn4 n4_d n4 1k

* entry in the park order
* The detector and pump stop on a falling reference edge, the ring, buffer and divider on the next rising
* one. With div_on and pfd_on the divider runs from t_div and the detector from t_pfd, so that fb can lag
* the reference when the entry comes. Otherwise the detector is held in reset throughout and the divider
* gives no fb.
von on_d 0 {vdd}
voff off_d 0 0
vring ring_d 0 pwl(0 {vdd} {t_ring_off} {vdd} {t_ring_off+200p} 0)
vpump pump_d 0 pwl(0 {vdd} {t_pump_off} {vdd} {t_pump_off+200p} 0)
vdiv div_d 0 pwl(0 0 {t_div} 0 {t_div+200p} {div_on*vdd} {t_ring_off} {div_on*vdd} {t_ring_off+200p} 0)
vpfd pfd_d 0 pwl(0 0 {t_pfd} 0 {t_pfd+200p} {pfd_on*vdd} {t_pump_off} {pfd_on*vdd} {t_pump_off+200p} 0)
ren_bias on_d bias_en 1k
ren_vco ring_d vco_en 1k
ren_buf ring_d buf_en 1k
rdiv div_d div_rstb 1k
rpfd pfd_d pfd_rstb 1k
rcp pump_d cp_en 1k
rp0 off_d preset0 1k
rp1 off_d preset1 1k

xtop ref clk_out fb slip band0 band1 band2 range0 range1 code0 code1 code2 code3 code4 code5
+ n0 n1 n2 n3 n4 preset0 preset1 pfd_rstb cp_en vco_en buf_en div_rstb bias_en vdd_pll 0 pll_top
cload clk_out 0 0.2p
xfb_in fb 0 0 vdd vdd fb_in sky130_fd_sc_hd__inv_1
xslip_in slip 0 0 vdd vdd slip_in sky130_fd_sc_hd__inv_1

* filter at the lock point with the pump's amplifier holding the dump node, ring started from a low stage
* The ring's gate lines and reference start at the values of an operating point of pll_vco alone, because
* without them gmin stepping on the whole of pll_top ended at ff_cold on a state with the ring's enable
* inverter at mid-rail, and gxf then needs about 1 us to settle through its low-pass.
.ic v(xtop.vctrl)={vlock} v(xtop.xlf.nz)={vlock} v(xtop.ring)=0
+ v(xtop.xvco.ga)={vga} v(xtop.xvco.gx)={vgx} v(xtop.xvco.gx_hold)={vgx} v(xtop.xvco.gxf)={vgx} v(xtop.xvco.vb)={vvb}

* The operating point goes straight to gmin stepping, because the plain Newton start overflowed a kit
* model expression at ss_hot and printed an error before reaching the same point. Each gmin step may take
* 1000 iterations, because at the default 100 dynamic stepping failed at ff_cold and the fallback ended on
* a state with the bias and pump enables at mid-rail. The current tolerance stays at its default, because
* 0.1 nA moved the droop over 100 us by 0.13 mV at tt. Device bypass is off, because it froze the slow
* nodes (gxf, the ring's parked nodes, the pump's amplifier) and moved the restart error by up to 0.6 ns.
.option method=trap klu bypass=0 noopiter itl1=1000

* The ring is off after the first 50 ns or so, so the step is allowed to grow to 20 ns. The end state is
* written for the exit and burst runs, which start from it.
.tran 100p {t_stop} 0 20n
.save v(ref) v(fb) v(xtop.up) v(xtop.dn) v(xtop.vctrl) v(xtop.xlf.nz) v(xtop.xcp.dump) v(xtop.xvco.ga) v(xtop.xvco.gx)
+ v(xtop.xvco.gxf) i(vsense)

.control
run
set wr_singlescale
set wr_vecnames
wrdata standby.dat v(ref) v(fb) v(xtop.up) v(xtop.dn) v(xtop.vctrl) v(xtop.xlf.nz) v(xtop.xcp.dump) v(xtop.xvco.ga) v(xtop.xvco.gx) v(xtop.xvco.gxf) i(vsense)
wrnodev standby.ic
rusage all
quit
.endc
.end
