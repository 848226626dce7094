bolster-ring standby supply power
.param vlock=0.9 b0=1 b1=1 b2=1 r0=0 r1=0 c0=0 c1=1 c2=0 c3=0 c4=0 c5=1 n0=0 n1=0 n2=1 n3=0 n4=1 t_stop=1.2101u

vdd vdd 0 {vdd}
vsense vdd vdd_pll 0

* reference keeps running in standby, from 50 ohm with 200 ps edges
vref ref_source 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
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

* standby levels: bias on, everything else off or in reset, no preset
von on_d 0 {vdd}
voff off_d 0 0
ren_bias on_d bias_en 1k
ren_vco off_d vco_en 1k
ren_buf off_d buf_en 1k
rdiv off_d div_rstb 1k
rpfd off_d pfd_rstb 1k
rcp off_d cp_en 1k
rp0 off_d preset0 1k
rp1 off_d preset1 1k

xtop ref clk_out fb slip band0 band1 band2 range0 range1 code0 code1 code2 code3 code4 code5
+ n0 n1 n2 n3 n4 preset0 preset1 pfd_rstb cp_en vco_en buf_en div_rstb bias_en vdd_pll 0 pll_top
cload clk_out 0 0.2p
xfb_in fb 0 0 vdd vdd fb_in sky130_fd_sc_hd__inv_1
xslip_in slip 0 0 vdd vdd slip_in sky130_fd_sc_hd__inv_1

* filter and dump node at the lock point, every other node from the operating point
.ic v(xtop.vctrl)={vlock} v(xtop.xlf.nz)={vlock} v(xtop.xcp.dump)={vlock}

* The operating point goes straight to gmin stepping, because the plain Newton start overflowed a kit
* model expression at ss_hot and printed an error before reaching the same point.
.option method=trap klu abstol=1e-10 bypass=0 noopiter itl1=1000
.tran 100p {t_stop} 0 2n
.save v(ref) i(vsense)

.control
run
set wr_singlescale
set wr_vecnames
wrdata power.dat v(ref) i(vsense)
rusage all
quit
.endc
.end
