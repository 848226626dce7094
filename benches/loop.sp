bolster-ring closed loop on transistors
.param n_div=20 b0=0 b1=0 b2=0 r0=0 r1=0 c0=1 c1=1 c2=1 c3=1 c4=1 c5=0 n0=0 n1=0 n2=1 n3=0 n4=1 p0=0 p1=1 vpreset=0.9 t_ref=10n t_div=50.35n t_pfd=80.35n cp0=0 t_stop=3.0u

vdd vdd 0 {vdd}
vsense vdd vdd_pll 0

* reference from 50 ohm, 200 ps edges
vref ref_source 0 pulse(0 {vdd} {t_ref} 200p 200p 9.8n 20n)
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

* ring, buffer and bias on
von on_d 0 {vdd}
ren_vco on_d vco_en 1k
ren_buf on_d buf_en 1k
ren_bias on_d bias_en 1k

* release as the controller makes it
* the preset holds vctrl until the pump takes over, the divider starts on a rising
* reference edge and the detector and pump 1.5 cycles later on a falling one
vp0 p0_d 0 pwl(0 {p0*vdd} {t_pfd} {p0*vdd} {t_pfd+200p} 0)
vp1 p1_d 0 pwl(0 {p1*vdd} {t_pfd} {p1*vdd} {t_pfd+200p} 0)
rp0 p0_d preset0 1k
rp1 p1_d preset1 1k
vdiv div_d 0 pwl(0 0 {t_div} 0 {t_div+200p} {vdd})
rdiv div_d div_rstb 1k
vpfd pfd_d 0 pwl(0 0 {t_pfd} 0 {t_pfd+200p} {vdd})
rpfd pfd_d pfd_rstb 1k

* the pump rises with the detector, or is on from the start (cp0=1) in a run from lock
vcp cp_d 0 pwl(0 {cp0*vdd} {t_pfd} {cp0*vdd} {t_pfd+200p} {vdd})
rcp cp_d cp_en 1k

xtop ref clk_out fb slip band0 band1 band2 range0 range1 code0 code1 code2 code3 code4 code5
+ n0 n1 n2 n3 n4 preset0 preset1 pfd_rstb cp_en vco_en buf_en div_rstb bias_en vdd_pll 0 pll_top
cload clk_out 0 0.2p
xfb_in fb 0 0 vdd vdd fb_in sky130_fd_sc_hd__inv_1
xslip_in slip 0 0 vdd vdd slip_in sky130_fd_sc_hd__inv_1

* vctrl and c2 as the preset left them after 150 cycles, or at the lock point
.ic v(xtop.vctrl)={vpreset} v(xtop.xlf.nz)={vpreset} v(xtop.ring)=0

* a 0.1 nA current tolerance avoids timestep-too-small stops at the kit flops' edges
* bypass skips devices whose bias has not moved and saves a third of the run time, but it holds the
* ring's control devices until vctrl has moved by about 1 mV, so the settling tail rises in steps of
* 3 to 8 ps and the run needs 110 cycles to settle with margin
.option method=trap klu abstol=1e-10 bypass=1
.tran 20p {t_stop} 0 20p
.save v(ref) v(fb) v(clk_out) v(xtop.vctrl) i(vsense)

.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref) v(fb) v(clk_out) v(xtop.vctrl) i(vsense)
rusage all
quit
.endc
.end
