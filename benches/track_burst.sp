bolster-ring drift tracking burst in standby, one part of it from the state that the part before left
.param b0=1 b1=1 b2=1 r0=0 r1=0 c0=0 c1=1 c2=0 c3=0 c4=0 c5=1 n0=0 n1=0 n2=1 n3=0 n4=1 m0=0 m1=1 m2=1 m3=0 m4=1 vco_start=0 t_vco_on=15.35n t_vco_off=2u t_div_on=95.35n t_div_off=735.35n t_ratio=1u t_ratio_back=2u t_pfd_on=1u t_pfd_off=2u t_ref=5n t_stop=740n t_max=20p

vdd vdd 0 {vdd}
vsense vdd vdd_pll 0

* reference from 50 ohm with 200 ps edges, rising 5 ns after the start of a part with the ring running
* The tail after the ring has stopped starts it beyond its end, so that the step can grow, because the
* detector is then held in reset and the reference reaches no node on the control side.
vref ref_source 0 pulse(0 {vdd} {t_ref} 200p 200p 9.8n 20n)
rref ref_source ref 50

* codes held by the controller, and the divide ratio switched to the nudge's m from t_ratio to t_ratio_back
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
vn0 n0_d 0 pwl(0 {n0*vdd} {t_ratio} {n0*vdd} {t_ratio+200p} {m0*vdd} {t_ratio_back} {m0*vdd} {t_ratio_back+200p} {n0*vdd})
vn1 n1_d 0 pwl(0 {n1*vdd} {t_ratio} {n1*vdd} {t_ratio+200p} {m1*vdd} {t_ratio_back} {m1*vdd} {t_ratio_back+200p} {n1*vdd})
vn2 n2_d 0 pwl(0 {n2*vdd} {t_ratio} {n2*vdd} {t_ratio+200p} {m2*vdd} {t_ratio_back} {m2*vdd} {t_ratio_back+200p} {n2*vdd})
vn3 n3_d 0 pwl(0 {n3*vdd} {t_ratio} {n3*vdd} {t_ratio+200p} {m3*vdd} {t_ratio_back} {m3*vdd} {t_ratio_back+200p} {n3*vdd})
vn4 n4_d 0 pwl(0 {n4*vdd} {t_ratio} {n4*vdd} {t_ratio+200p} {m4*vdd} {t_ratio_back} {m4*vdd} {t_ratio_back+200p} {n4*vdd})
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

* burst controls
* vco_en starts at vco_start and is high from t_vco_on to t_vco_off, the divider runs from t_div_on to
* t_div_off, and the detector and pump are released together from t_pfd_on to t_pfd_off. buf_en stays low,
* so clk_out is quiet while the ring and divider run.
von on_d 0 {vdd}
voff off_d 0 0
vvco vco_d 0 pwl(0 {vco_start*vdd} {t_vco_on} {vco_start*vdd} {t_vco_on+200p} {vdd} {t_vco_off} {vdd} {t_vco_off+200p} 0)
vdiv div_d 0 pwl(0 0 {t_div_on} 0 {t_div_on+200p} {vdd} {t_div_off} {vdd} {t_div_off+200p} 0)
vpfd pfd_d 0 pwl(0 0 {t_pfd_on} 0 {t_pfd_on+200p} {vdd} {t_pfd_off} {vdd} {t_pfd_off+200p} 0)
ren_bias on_d bias_en 1k
ren_vco vco_d vco_en 1k
ren_buf off_d buf_en 1k
rdiv div_d div_rstb 1k
rpfd pfd_d pfd_rstb 1k
rcp pfd_d cp_en 1k
rp0 off_d preset0 1k
rp1 off_d preset1 1k

xtop ref clk_out fb slip band0 band1 band2 range0 range1 code0 code1 code2 code3 code4 code5
+ n0 n1 n2 n3 n4 preset0 preset1 pfd_rstb cp_en vco_en buf_en div_rstb bias_en vdd_pll 0 pll_top
cload clk_out 0 0.2p
xfb_in fb 0 0 vdd vdd fb_in sky130_fd_sc_hd__inv_1
xslip_in slip 0 0 vdd vdd slip_in sky130_fd_sc_hd__inv_1

* every node as the part before left it, held for the operating point as in the exit run
.include start.ic

* The solver settings are those of the standby and exit runs. A part with the ring running takes 20 ps
* steps, and the tail after the ring has stopped may take 20 ns.
.option method=trap klu abstol=1e-10 bypass=0 noopiter
.tran 20p {t_stop} 0 {t_max}
.save v(ref) v(fb) v(xtop.clk_div) v(clk_out) v(vco_en) v(div_rstb) v(pfd_rstb) v(xtop.up) v(xtop.dn) v(xtop.vctrl) v(xtop.xlf.nz) i(vsense)

.control
run
set wr_singlescale
set wr_vecnames
wrdata burst.dat v(ref) v(fb) v(xtop.clk_div) v(clk_out) v(vco_en) v(div_rstb) v(pfd_rstb) v(xtop.up) v(xtop.dn) v(xtop.vctrl) v(xtop.xlf.nz) i(vsense)
wrnodev burst.ic
rusage all
quit
.endc
.end
